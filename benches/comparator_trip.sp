comparator trip point at the outer threshold

.include cells/clocks.spice
.include cells/bias.spice
.include levels/flash.spice

.param cm=0.6 thr=0.175 preset=0.025

* supply ramped over 50 ns
* The source drives vdd directly, because with the harness's 0.5 Ohm and no
* decoupling one mismatch sample stopped on 'timestep too small' at node vdd.
vsup vdd 0 pwl(0 0 50n {vdd})

* bias current with a 10 MOhm source resistance
vbias_sup vbias_s 0 pwl(0 0 50n {vdd})
ibias_src vbias_s ibias 10u
rbias vbias_s ibias 10Meg
xbias ibias ib1 ib2 vdd 0 bias
cw_ibias ibias 0 20f
rib1 vdd ib1 10k
rib2 vdd ib2 10k

* phases as in the harness, phase 1 first rise at 5 ns
vphi1 phi1_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 59.8n 125n)
rphi1 phi1_s phi1_in 50
vphi1d phi1d_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 60.8n 125n)
rphi1d phi1d_s phi1d_in 50
vphi2 phi2_s 0 pulse(0 {vdd} 67.5n 0.2n 0.2n 59.8n 125n)
rphi2 phi2_s phi2_in 50
vphi2d phi2d_s 0 pulse(0 {vdd} 67.5n 0.2n 0.2n 60.8n 125n)
rphi2d phi2d_s phi2d_in 50
xclocks phi1_in phi1d_in phi2_in phi2d_in phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 clocks

* flash bias and strobe
xdrive ibias phi1 vbp vbl strobeb vdd 0 flash_drive
cstrobe strobeb 0 0.25p   $ tails and resets of the other 14 comparators

* ladder taps and vcmi
vrp rp_src 0 dc {cm+thr/2}
vrn rn_src 0 dc {cm-thr/2}
rrp rp_src rp 2.5k
rrn rn_src rn 2.5k
xcrp rp 0 cap_cmim w=18.2u l=18.2u
xcrn rn 0 cap_cmim w=18.2u l=18.2u
vcmi_src vcmi_s 0 dc 0.3
rcmi vcmi_s vcmi 2.2k
xccmi vcmi 0 cap_cmim w=36.46u l=36.46u

* second integrator outputs
* The dc sources carry the trial level. The pulses in series add the preset
* overdrive for the first decision and step back to zero in the phase 2 after it.
vtp ip_mid 0 dc {cm+thr/2}
vtn in_mid 0 dc {cm-thr/2}
vprep ip_src ip_mid pulse({-preset/2} 0 200n 1n 1n 10u 20u)
vpren in_src in_mid pulse({preset/2} 0 200n 1n 1n 10u 20u)
rip ip_src ip 1k
rin in_src in 1k
xcip ip 0 cap_cmim w=18.2u l=18.2u
xcin in 0 cap_cmim w=18.2u l=18.2u

* comparator with its logic loads
xdut ip in rp rn phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl q qb vdd 0 comparator
cq q 0 12f
cqb qb 0 12f

.save v(q) v(vdd)
.option method=gear reltol=1e-4
.tran 0.1n 296n 0 0.5n uic

.control
set noaskquit
set num_threads=1
let trips = vector(2)
let failed = 0

* search from each stored state, first q low, then q high
let side = 0
repeat 2
  if side = 0
    alter @vprep[pulse] = [ -0.0125 0 200e-9 1e-9 1e-9 1e-5 2e-5 ]
    alter @vpren[pulse] = [ 0.0125 0 200e-9 1e-9 1e-9 1e-5 2e-5 ]
  else
    alter @vprep[pulse] = [ 0.0125 0 200e-9 1e-9 1e-9 1e-5 2e-5 ]
    alter @vpren[pulse] = [ -0.0125 0 200e-9 1e-9 1e-9 1e-5 2e-5 ]
  end
  let lo = -0.032
  let hi = 0.032
  repeat 9
    let mid = (lo + hi)/2
    let vp = 0.6 + (0.175 + mid)/2
    let vn = 0.6 - (0.175 + mid)/2
    alter vtp dc = $&vp
    alter vtn dc = $&vn
    run

    * A transient that stopped early leaves the last figures standing, so count it.
    let finish = time[length(time) - 1]
    if finish < 295e-9
      let failed = failed + 1
    end
    meas tran supply find v(vdd) at=290e-9
    meas tran qpre find v(q) at=170e-9
    meas tran qtrial find v(q) at=295e-9
    if side = 0
      if qpre > 0.5*supply
        let failed = failed + 1
      end
    else
      if qpre < 0.5*supply
        let failed = failed + 1
      end
    end
    if qtrial > 0.5*supply
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  if (lo < -0.0319) or (hi > 0.0319)
    let failed = failed + 1
  end
  let trips[side] = (lo + hi)/2
  let side = side + 1
end

* Report only a search whose presets held and whose result is inside the span,
* so that a failed search leaves the figure missing.
let trip_low_mv = trips[0]*1e3
let trip_high_mv = trips[1]*1e3
let trip_mv = (trip_low_mv + trip_high_mv)/2
let hysteresis_mv = trip_low_mv - trip_high_mv
echo "search failures $&failed"
print trip_low_mv trip_high_mv
if failed = 0
  echo "trip_mv = $&trip_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
end
.endc

.end
