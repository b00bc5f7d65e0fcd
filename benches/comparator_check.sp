comparator decisions at the outer thresholds

.param cm=0.6 thr=0.175 od=2m

* supply and clock
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 59.8n 125n)
rclk clk_src clk 200

* flash clock driver
xdrvn clkb clk 0 0 sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xdrvp clkb clk vdd vdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u
cw_clkb clkb 0 1.3p   $ the other 14 comparators and the route

* second integrator outputs
vip ip_src 0 pwl(0 {cm+(thr-0.1)/2} 90n {cm+(thr-0.1)/2} 91n {cm+(thr+od)/2}
+ 215n {cm+(thr+od)/2} 216n {cm+(thr-od)/2} 465n {cm+(thr-od)/2} 466n {cm+(-thr+od)/2}
+ 715n {cm+(-thr+od)/2} 716n {cm+(-thr-od)/2})
vin in_src 0 pwl(0 {cm-(thr-0.1)/2} 90n {cm-(thr-0.1)/2} 91n {cm-(thr+od)/2}
+ 215n {cm-(thr+od)/2} 216n {cm-(thr-od)/2} 465n {cm-(thr-od)/2} 466n {cm-(-thr+od)/2}
+ 715n {cm-(-thr+od)/2} 716n {cm-(-thr-od)/2})
rip ip_src ip 3k
rin in_src in 3k
xcip ip 0 cap_cmim w=25.8u l=25.8u
xcin in 0 cap_cmim w=25.8u l=25.8u

* ladder taps, swapped from +175 mV to -175 mV during the reset before the fourth decision
vrp rp_src 0 pwl(0 {cm+thr/2} 465n {cm+thr/2} 466n {cm-thr/2})
vrn rn_src 0 pwl(0 {cm-thr/2} 465n {cm-thr/2} 466n {cm+thr/2})
rrp rp_src rp 2.5k
rrn rn_src rn 2.5k
xcrp rp 0 cap_cmim w=25.8u l=25.8u
xcrn rn 0 cap_cmim w=25.8u l=25.8u

* comparator with its wire and logic loads
xdut ip in rp rn clkb q qb vdd 0 comparator
cq q 0 12f
cqb qb 0 12f

.option method=gear reltol=1e-4
.tran 0.02n 900n 0 0.05n

.control
set num_threads=1
run

* Decision 0 only sets q low. The rest toggle or repeat around +175 mV, then -175 mV.
compose rise values 150e-9 275e-9 400e-9 525e-9 650e-9 775e-9
compose want values 1 0 0 1 1 0
meas tran supply find v(vdd) at=1n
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
  meas tran tclk when v(clk)=$&half rise=1 from=$&start to=$&stop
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

  * time a toggle from the clock edge to the later output crossing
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

* simulator cost
rusage time totiter traniter tranpoints
.endc

.end
