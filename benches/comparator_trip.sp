comparator trip point at the outer threshold
* Each trial is one auto-zero and one decision, from an operating point 35 ns
* into phase 1 with both clamps closed, so that every capacitor node has a DC
* path. A decision that is not final 8 ns after the strobe closes the bracket
* at its level, and fails the search while the bracket is wider than 0.3 mV.
* One search from q low serves the row, because the SR latch's state moved the
* trip point by 60.5 to 66.4 uV alike on every die (12-trial searches at tt
* and samples 1 to 4).

.include levels/flash.spice

.param cm=0.6 thr=0.175

* supply and bias
vsup vdd 0 {vdd}
ibias_src vdd ibias 10u
rbias vdd ibias 10Meg
xbias ibias ib1 ib2 vdd 0 bias
vib1 ib1 vdd 0   $ the OTA mirror outputs, unused here
vib2 ib2 vdd 0
cw_ibias ibias 0 20f   $ as the flash's route from the bias cell

* bench phases, 0.2 ns edges through 50 Ohm, as in the whole-circuit harness
* but started 35 ns into phase 1: the handover falls at 5 ns, phase 1 at
* 25 ns, phase 1d at 26 ns, phase 2 and 2d rise at 27.5 ns and fall at 87.5
* and 88.5 ns, phase 1 rises at 90 ns and the handover at 100 ns
vphi1 phi1_s 0 pulse({vdd} 0 25n 0.2n 0.2n 64.8n 125n)
rphi1 phi1_s phi1_in 50
vphi1d phi1d_s 0 pulse({vdd} 0 26n 0.2n 0.2n 63.8n 125n)
rphi1d phi1d_s phi1d_in 50
vphi2 phi2_s 0 pulse(0 {vdd} 27.5n 0.2n 0.2n 59.8n 125n)
rphi2 phi2_s phi2_in 50
vphi2d phi2d_s 0 pulse(0 {vdd} 27.5n 0.2n 0.2n 60.8n 125n)
rphi2d phi2d_s phi2d_in 50
vphi1h phi1h_s 0 pulse({vdd} 0 5n 0.2n 0.2n 94.8n 125n)
rphi1h phi1h_s phi1h_in 50
xclocks phi1_in phi1d_in phi2_in phi2d_in phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 clocks

* flash bias and handover
xdrive ibias phi1 phi1b phi1d phi2 phi1h_in vbp vbl i2on i2onb tapon taponb azi azo strobeb vdd 0 flash_drive

* loads of the other 14 comparators on the drive lines
* Digital lines: 14 times one comparator's charge over the swing, from ammeters
* in each line of this bench at tt (1.30, 1.08, 2.64, 2.19, 0.91, 1.32 and
* 10.5 fF a comparator). Bias lines: 14 times one comparator's AC capacitance
* at tt, 157 fF at vbp (two 8 um by 1 um tail gates) and 74 fF at vbl with the
* output clamps closed (1 fF open; the clamps are closed while vbl is stored).
cl_i2on i2on 0 18f
cl_i2onb i2onb 0 15f
cl_tapon tapon 0 37f
cl_taponb taponb 0 31f
cl_azi azi 0 13f
cl_azo azo 0 18f
cl_strobeb strobeb 0 147f
cl_vbp vbp 0 2.2p
cl_vbl vbl 0 1.04p

* second integrator outputs through OTA2's output impedance (3 kOhm, 1 pF)
vip ip_s 0 dc {cm+thr/2}
vin in_s 0 dc {cm-thr/2}
rip ip_s ip 3k
rin in_s in 3k
cip ip 0 1p
cin in 0 1p

* ladder taps tp7 and tn7 and vcmi through the ladder's Thevenin resistance
* (39 and 25 of 64 units of 312.5 Ohm, 4.76 kOhm; vcmi 8 and 56, 2.19 kOhm)
* and its decoupling (0.5 pF a tap, 2.1 pF on vcmi with the route)
vrp rp_s 0 dc {cm+thr/2}
vrn rn_s 0 dc {cm-thr/2}
rrp rp_s rp 4.76k
rrn rn_s rn 4.76k
crp rp 0 0.5p
crn rn 0 0.5p
vvcmi vcmi_s 0 dc 0.3
rvcmi vcmi_s vcmi 2.19k
cvcmi vcmi 0 2.1p

* comparator 14 with its output routes
xdut ip in rp rn i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl q qb vdd 0 comparator
cq q 0 10f    $ route to the logic, as cw_t14
cqb qb 0 2f   $ unused complement, as cw_tb14
.ic v(q)=0 v(qb)={vdd}

.option method=gear reltol=1e-4
.tran 0.1n 99.9n 0 0.5n

.control
set noaskquit
set num_threads=1
save v(q) v(qb) v(vdd)
let failed = 0
let trials = 0
let strobe = 90.1e-9
let at8 = strobe + 8e-9

* stage 0 bisects +-4 mV; stage 1, only if stage 0 ends on an edge, 28 mV beyond it
let lo = -0.004
let hi = 0.004
let stage = 0
let closed = 0
repeat 2
  if stage = 0
    let count = 7
  else
    let count = 9
  end
  let n = 0
  repeat 9
    if n >= count
      break
    end
    let n = n + 1
    let width = hi - lo
    let mid = (lo + hi)/2
    let vp = 0.6 + (0.175 + mid)/2
    let vn = 0.6 - (0.175 + mid)/2
    alter vip dc = $&vp
    alter vin dc = $&vn
    run
    let trials = trials + 1
    let supply = v(vdd)[0]
    meas tran q8 find v(q) at=$&at8
    meas tran qend find v(q) at=99.8e-9
    echo "trial $&trials at $&mid V: q $&q8 V at strobe + 8 ns, $&qend V at 99.8 ns"
    if (q8 > 0.1*supply) and (q8 < 0.9*supply)
      let closed = 1
    end
    if (q8 > 0.5*supply) <> (qend > 0.5*supply)
      let closed = 1
    end
    if q8 > 0.5*supply
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    if closed = 1
      if width > 0.0003
        let failed = failed + 1
      end
      let lo = mid
      let hi = mid
      break
    end
  end
  if closed = 1
    break
  end
  if stage = 1
    if (lo < -0.03199) or (hi > 0.03199)
      let failed = failed + 1
    end
    break
  end
  if lo < -0.003999
    let hi = -0.004
    let lo = -0.032
  else
    if hi > 0.003999
      let lo = 0.004
      let hi = 0.032
    else
      break
    end
  end
  let stage = 1
end

let trip_mv = (lo + hi)/2*1e3
let bracket_mv = (hi - lo)*1e3
echo "search trials $&trials, stage $&stage, closed $&closed"
echo "search failures $&failed"
echo "search bracket $&bracket_mv mV"
if failed = 0
  echo "trip_mv = $&trip_mv"
end

* simulator cost
rusage time totiter traniter tranpoints
.endc

.end
