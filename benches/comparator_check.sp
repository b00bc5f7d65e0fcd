comparator decisions at the outer thresholds

.include cells/clocks.spice
.include cells/bias.spice
.include levels/flash.spice

.param cm=0.6 thr=0.175 od=2m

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
* The taps swap from +175 mV to -175 mV in the phase 2 before the fourth checked decision.
vrp rp_src 0 pwl(0 {cm+thr/2} 575n {cm+thr/2} 576n {cm-thr/2})
vrn rn_src 0 pwl(0 {cm-thr/2} 575n {cm-thr/2} 576n {cm+thr/2})
rrp rp_src rp 2.5k
rrn rn_src rn 2.5k
xcrp rp 0 cap_cmim w=18.2u l=18.2u
xcrn rn 0 cap_cmim w=18.2u l=18.2u
vcmi_src vcmi_s 0 dc 0.3
rcmi vcmi_s vcmi 2.2k
xccmi vcmi 0 cap_cmim w=36.46u l=36.46u

* second integrator outputs
* Each level steps in the phase 2 before the decision that takes it.
vip ip_src 0 pwl(0 {cm+(thr-0.1)/2} 200n {cm+(thr-0.1)/2} 201n {cm+(thr+od)/2}
+ 325n {cm+(thr+od)/2} 326n {cm+(thr-od)/2} 575n {cm+(thr-od)/2} 576n {cm+(-thr+od)/2}
+ 825n {cm+(-thr+od)/2} 826n {cm+(-thr-od)/2})
vin in_src 0 pwl(0 {cm-(thr-0.1)/2} 200n {cm-(thr-0.1)/2} 201n {cm-(thr+od)/2}
+ 325n {cm-(thr+od)/2} 326n {cm-(thr-od)/2} 575n {cm-(thr-od)/2} 576n {cm-(-thr+od)/2}
+ 825n {cm-(-thr+od)/2} 826n {cm-(-thr-od)/2})
rip ip_src ip 1k
rin in_src in 1k
xcip ip 0 cap_cmim w=18.2u l=18.2u
xcin in 0 cap_cmim w=18.2u l=18.2u

* comparator with its logic loads
xdut ip in rp rn phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl q qb vdd 0 comparator
cq q 0 12f
cqb qb 0 12f

.save v(q) v(qb) v(vdd) v(phi1)
.option method=gear reltol=1e-4
.tran 0.05n 1006n 0 0.2n uic

.control
set noaskquit
set num_threads=1
run

* The decision at 130 ns only sets q low. The rest toggle or repeat around +175 mV, then -175 mV.
compose rise values 255e-9 380e-9 505e-9 630e-9 755e-9 880e-9
compose want values 1 0 0 1 1 0
meas tran supply find v(vdd) at=100e-9
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
let wrong = 0
let worst = 0
let previous = 0
let k = 0

repeat 6
  let start = rise[k] - 1e-9
  let stop = rise[k] + 59e-9
  meas tran tclk when v(phi1)=$&half rise=1 from=$&start to=$&stop
  let at8 = tclk + 8e-9
  let athold = rise[k] + 124e-9
  meas tran q8 find v(q) at=$&at8
  meas tran qb8 find v(qb) at=$&at8
  meas tran qhold find v(q) at=$&athold
  meas tran qbhold find v(qb) at=$&athold
  if want[k] > 0.5
    let ok = (q8 gt high) and (qb8 lt low) and (qhold gt high) and (qbhold lt low)
  else
    let ok = (q8 lt low) and (qb8 gt high) and (qhold lt low) and (qbhold gt high)
  end
  if ok < 0.5
    let wrong = wrong + 1
  end

  * time a toggle from the phase 1 rise to the later output crossing
  if want[k] <> previous
    let tq = stop
    let tqb = stop
    meas tran tq when v(q)=$&half cross=last from=$&start to=$&stop
    meas tran tqb when v(qb)=$&half cross=last from=$&start to=$&stop
    let delay = tq - tclk
    if tqb - tclk > delay
      let delay = tqb - tclk
    end
    if delay > worst
      let worst = delay
    end
  end
  let previous = want[k]
  let k = k + 1
end

let decision_ns = worst * 1e9
echo "decisions_wrong = $&wrong"
echo "decision_ns = $&decision_ns"
.endc

.end
