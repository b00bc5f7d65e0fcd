comparator decisions about its own trip points at the outer thresholds
* The deck first finds the comparator's own trip points at +175 mV and, with
* the taps swapped, at -175 mV, each from the SR latch low and high, since the
* latch's state moves them by up to 125 uV. One transient then runs 16
* decisions, each 0.1 mV past the trip point of the state that the SR latch
* holds, or at +-350 mV for the full-scale steps:
*   +175 mV: -350 mV, +0.1 mV, +350 mV, -0.1 mV, -0.1, +0.1, +0.1, -0.1
*   -175 mV: +350 mV, -0.1 mV, -350 mV, +0.1 mV, +0.1, -0.1, -0.1, +0.1
* A decision is wrong if the SR latch does not hold it 0.5 ns before the next
* strobe, and late if q or qb is not past 0.1 or 0.9 of vdd at strobe + 8 ns
* or leaves that band before the next strobe.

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

* bench phases, as in the trip deck: the run starts 35 ns into
* phase 1 and phase 1 rises at 90 ns and every 125 ns after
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

* loads of the other 14 comparators on the drive lines, as in the trip deck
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
* The dc sources carry the level of a search trial; the PWL sources in
* series, zero in the searches, carry the decision record.
vip ip_m 0 dc {cm+thr/2}
vin in_m 0 dc {cm-thr/2}
vipw ip_s ip_m pwl(0 0 1n 0)
vinw in_s in_m pwl(0 0 1n 0)
rip ip_s ip 3k
rin in_s in 3k
cip ip 0 1p
cin in 0 1p

* ladder taps and vcmi as in the trip deck; the PWL sources swap the taps
* in the decision record
vrp rp_m 0 dc {cm+thr/2}
vrn rn_m 0 dc {cm-thr/2}
vrpw rp_s rp_m pwl(0 0 1n 0)
vrnw rn_s rn_m pwl(0 0 1n 0)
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

* SR latch state at the start: ideal switches hold q and qb at the levels of
* vqset and vqbset through the operating point and open at 0.3 ns
vsctl sctl 0 pwl(0 1 0.3n 1 0.4n 0)
vqset qset 0 dc 0
vqbset qbset 0 dc {vdd}
sq q qset sctl 0 swset
sqb qb qbset sctl 0 swset
.model swset sw vt=0.5 vh=0.1 ron=10 roff=1e13

.option method=gear reltol=1e-4

.control
set noaskquit
set num_threads=1
save v(q) v(qb) v(vdd)
let supply = 0
* the supply of the corner, read from an operating point
op
let supply = v(vdd)
destroy all
let failed = 0
let trials = 0
let strobe = 90.1e-9
let at8 = strobe + 8e-9
* trip points relative to each threshold: +175 from q low, +175 from q high,
* -175 from q low, -175 from q high
let trips = vector(4)

let case = 0
repeat 4
  if case < 2
    let sign = 1
  else
    let sign = -1
  end
  let vtp = 0.6 + sign*0.175/2
  let vtn = 0.6 - sign*0.175/2
  alter vrp dc = $&vtp
  alter vrn dc = $&vtn
  if (case = 1) or (case = 3)
    alter vqset dc = $&supply
    alter vqbset dc = 0
  else
    alter vqset dc = 0
    alter vqbset dc = $&supply
  end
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
      let vp = 0.6 + (sign*0.175 + mid)/2
      let vn = 0.6 - (sign*0.175 + mid)/2
      alter vip dc = $&vp
      alter vin dc = $&vn
      tran 0.1n 99.9n 0 0.5n
      let trials = trials + 1
      let supply = v(vdd)[0]
      meas tran q8 find v(q) at=$&at8
      meas tran qend find v(q) at=99.8e-9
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
  let trips[case] = (lo + hi)/2
  let case = case + 1
end
let tl_mv = trips[0]*1e3
let th_mv = trips[1]*1e3
let ul_mv = trips[2]*1e3
let uh_mv = trips[3]*1e3
echo "search trials $&trials, failures $&failed"
echo "trip points: +175 mV from q low $&tl_mv mV, from q high $&th_mv mV; -175 mV from q low $&ul_mv mV, from q high $&uh_mv mV"
let hysteresis_mv = (trips[1] - trips[0])*1e3
let hysteresis_neg_mv = (trips[3] - trips[2])*1e3
echo "hysteresis at +175 mV: $&hysteresis_mv mV, at -175 mV: $&hysteresis_neg_mv mV"

* decision record, levels of I2 differential in V and the decisions wanted
let xl = 0.175 + trips[0]
let xh = 0.175 + trips[1]
let yl = -0.175 + trips[2]
let yh = -0.175 + trips[3]
let od = 1e-4
let lev = vector(16)
let want = vector(16)
let lev[0] = -0.35
let want[0] = 0
let lev[1] = xl + od
let want[1] = 1
let lev[2] = 0.35
let want[2] = 1
let lev[3] = xh - od
let want[3] = 0
let lev[4] = xl - od
let want[4] = 0
let lev[5] = xl + od
let want[5] = 1
let lev[6] = xh + od
let want[6] = 1
let lev[7] = xh - od
let want[7] = 0
let lev[8] = 0.35
let want[8] = 1
let lev[9] = yh - od
let want[9] = 0
let lev[10] = -0.35
let want[10] = 0
let lev[11] = yl + od
let want[11] = 1
let lev[12] = yh + od
let want[12] = 1
let lev[13] = yh - od
let want[13] = 0
let lev[14] = yl - od
let want[14] = 0
let lev[15] = yl + od
let want[15] = 1

* PWL of each side: the level of decision k from the phase 2 rise before it
let l0 = lev[0]/2
let m0 = -lev[0]/2
set pwp = "0 $&l0"
set pwn = "0 $&m0"
let k = 1
repeat 15
  let ta = 27.5e-9 + 125e-9*k
  let tb = ta + 1e-9
  let la = lev[k-1]/2
  let lb = lev[k]/2
  let ma = -la
  let mb = -lb
  set pwp = "$pwp $&ta $&la $&tb $&lb"
  set pwn = "$pwn $&ta $&ma $&tb $&mb"
  let k = k + 1
end
alter @vipw[pwl] = [ $pwp ]
alter @vinw[pwl] = [ $pwn ]
alter vip dc = 0.6
alter vin dc = 0.6
* taps at +175 mV, swapped 10 ns into phase 2 of decision 8
alter vrp dc = 0.6875
alter vrn dc = 0.5125
let tsw = 27.5e-9 + 125e-9*7 + 10e-9
let tsw2 = tsw + 1e-9
alter @vrpw[pwl] = [ 0 0 $&tsw 0 $&tsw2 -0.175 ]
alter @vrnw[pwl] = [ 0 0 $&tsw 0 $&tsw2 0.175 ]
alter vqset dc = 0
alter vqbset dc = $&supply
let tstop = 90.1e-9 + 125e-9*15 + 124.9e-9
tran 0.1n $&tstop 0 0.5n

let half = 0.5*supply
let high = 0.9*supply
let low = 0.1*supply
let wrong = 0
let late = 0
let worst = 0
let previous = 0
let k = 0
repeat 16
  let ts = 90.1e-9 + 125e-9*k
  let t8 = ts + 8e-9
  let tend = ts + 124.5e-9
  meas tran q8 find v(q) at=$&t8
  meas tran qb8 find v(qb) at=$&t8
  meas tran qf find v(q) at=$&tend
  meas tran qbf find v(qb) at=$&tend
  meas tran qmin min v(q) from=$&t8 to=$&tend
  meas tran qmax max v(q) from=$&t8 to=$&tend
  meas tran qbmin min v(qb) from=$&t8 to=$&tend
  meas tran qbmax max v(qb) from=$&t8 to=$&tend
  let wk = want[k]
  let lk = lev[k]*1e3
  if wk > 0.5
    let right = (qf gt half) and (qbf lt half)
    let final = (q8 gt high) and (qb8 lt low) and (qmin gt high) and (qbmax lt low)
  else
    let right = (qf lt half) and (qbf gt half)
    let final = (q8 lt low) and (qb8 gt high) and (qmax lt low) and (qbmin gt high)
  end
  let delay = 0
  if right < 0.5
    let wrong = wrong + 1
  else
    if final < 0.5
      let late = late + 1
    end
    * time a toggle from the strobe to the later output crossing
    if wk <> previous
      let stop = ts + 120e-9
      meas tran tq when v(q)=$&half cross=last from=$&ts to=$&stop
      meas tran tqb when v(qb)=$&half cross=last from=$&ts to=$&stop
      let delay = tq - ts
      if tqb - ts > delay
        let delay = tqb - ts
      end
      if delay > worst
        let worst = delay
      end
    end
  end
  let dns = delay*1e9
  let kk = k + 1
  echo "decision $&kk at $&lk mV, want $&wk: q $&q8 qb $&qb8 at strobe + 8 ns, q $&qf before the next strobe, right $&right, final $&final, toggle $&dns ns"
  let previous = qf gt half
  let k = k + 1
end

let decision_ns = worst*1e9
let decisions_failed = wrong + late
echo "search failures $&failed"
echo "decisions_wrong = $&wrong"
echo "decisions_late = $&late"
if failed = 0
  echo "decisions_failed = $&decisions_failed"
end
echo "decision_ns = $&decision_ns"

* simulator cost
rusage time totiter traniter tranpoints
.endc

.end
