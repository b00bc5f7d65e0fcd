comparator trip point at the outer threshold

.param cm=0.6 thr=0.175 preset=0.05 span=0.064

* supply and clock
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 59.8n 125n)
rclk clk_src clk 200

* flash clock driver
xdrvn clkb clk 0 0 sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xdrvp clkb clk vdd vdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u
cw_clkb clkb 0 1.3p   $ the other 14 comparators and the route

* second integrator outputs
* The dc sources carry the trial level. The pulses in series add the preset
* overdrive for the first decision and step back to zero before the second.
vtp ip_mid 0 dc {cm+thr/2}
vtn in_mid 0 dc {cm-thr/2}
vprep ip_src ip_mid pulse({-preset/2} 0 90n 1n 1n 10u 20u)
vpren in_src in_mid pulse({preset/2} 0 90n 1n 1n 10u 20u)
rip ip_src ip 3k
rin in_src in 3k
xcip ip 0 cap_cmim w=25.8u l=25.8u
xcin in 0 cap_cmim w=25.8u l=25.8u

* ladder taps
vrp rp_src 0 dc {cm+thr/2}
vrn rn_src 0 dc {cm-thr/2}
rrp rp_src rp 2.5k
rrn rn_src rn 2.5k
xcrp rp 0 cap_cmim w=25.8u l=25.8u
xcrn rn 0 cap_cmim w=25.8u l=25.8u

* comparator with its wire and logic loads
xdut ip in rp rn clkb q qb vdd 0 comparator
cq q 0 12f
cqb qb 0 12f

.option method=gear reltol=1e-4
.tran 0.1n 180n 0 0.5n

.control
set noaskquit
set num_threads=1
let trips = vector(2)
let failed = 0

* search from each stored state, first q low, then q high
let side = 0
repeat 2
  if side = 0
    alter @vprep[pulse] = [ -0.025 0 90e-9 1e-9 1e-9 1e-5 2e-5 ]
    alter @vpren[pulse] = [ 0.025 0 90e-9 1e-9 1e-9 1e-5 2e-5 ]
  else
    alter @vprep[pulse] = [ 0.025 0 90e-9 1e-9 1e-9 1e-5 2e-5 ]
    alter @vpren[pulse] = [ -0.025 0 90e-9 1e-9 1e-9 1e-5 2e-5 ]
  end
  let lo = -0.064
  let hi = 0.064
  repeat 10
    let mid = (lo + hi)/2
    let vp = 0.6 + (0.175 + mid)/2
    let vn = 0.6 - (0.175 + mid)/2
    alter vtp dc = $&vp
    alter vtn dc = $&vn
    run
    let supply = v(vdd)[0]
    meas tran qpre find v(q) at=80e-9
    meas tran qtrial find v(q) at=175e-9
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
  if (lo < -0.0639) or (hi > 0.0639)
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

* simulator cost
rusage time totiter traniter tranpoints
.endc

.end
