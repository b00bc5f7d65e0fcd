modulator DC testbench
* A +0.25 V differential DC input is converted for 120 clocks after reset.
* Clock n is the n-th phase 1 rise after rst_n is released, at 5 ns + n x 125 ns.

.include benches/modulator_harness.spice

.param dwa_mode=0
.csparam dwa_mode={dwa_mode}
.param vin_diff=0.25
.csparam vin_diff={vin_diff}
.param settle_clocks=24
.param clock_count=120
.csparam settle_clocks={settle_clocks}
.csparam clock_count={clock_count}

* differential DC input around 0.6 V
vinp_src inp_s 0 {0.6 + vin_diff/2}
vinn_src inn_s 0 {0.6 - vin_diff/2}

.control
save v(code3) v(code2) v(code1) v(code0) v(ptr2) v(ptr1) v(ptr0)
+ v(vdd_src) v(vrefp_s) v(vrefn_s) v(vbias_s) v(inp_s) v(inn_s)
+ i(vsup) i(vrefp_src) i(vrefn_src) i(vbias_sup) i(vinp_src) i(vinn_src)
+ v(phi1_s) v(phi1d_s) v(phi2_s) v(phi2d_s) v(phi1h_s) i(vphi1) i(vphi1d) i(vphi2) i(vphi2d) i(vphi1h)
+ v(xcore.i1p) v(xcore.i1n) v(xcore.i2p) v(xcore.i2n)
.include benches/modulator_run.spice

* integrator states that clock 24 starts from, for the model
* Taken 0.5 ns before phase 2 of clock 23 falls, ahead of the chopper toggle
* in the gap, which the model applies itself at the start of clock 24.
let t_start = first_rise + (settle_clocks - 1)*tclk + 122e-9
meas tran start_i1p find v(xcore.i1p) at=$&t_start
meas tran start_i1n find v(xcore.i1n) at=$&t_start
meas tran start_i2p find v(xcore.i2p) at=$&t_start
meas tran start_i2n find v(xcore.i2n) at=$&t_start
let start_i1_v = start_i1p - start_i1n
let start_i2_v = start_i2p - start_i2n
echo "start_i1_v = $&start_i1_v"
echo "start_i2_v = $&start_i2_v"

* I1 of every clock at the end of phase 1, as Ca2 takes it, and at the end of phase 2
let i1v = v(xcore.i1p) - v(xcore.i1n)
let i1_sampled = 0*vector(clock_count)
let i1_integrated = 0*vector(clock_count)
let n = 1
while n < clock_count
  let t = first_rise + n*tclk + 59.5e-9
  meas tran sample find i1v at=$&t
  let i1_sampled[n] = sample
  let t = first_rise + n*tclk + 122e-9
  meas tran sample find i1v at=$&t
  let i1_integrated[n] = sample
  let n = n + 1
end
echo "clock i1 sampled: $&i1_sampled"
echo "clock i1 integrated: $&i1_integrated"

* mean of clocks 24 to 119 and its input-referred error
let total = 0
let n = settle_clocks
while n < clock_count
  let total = total + codes[n]
  let n = n + 1
end
let mean_code = total/(clock_count - settle_clocks)
let level = 0.1*(mean_code - 7.5)
let dc_error_mv = abs(level - vin_diff)*1000
echo "mean_code = $&mean_code"
echo "dc_error_mv = $&dc_error_mv"

* power from every bench source over clocks 24 to 119
let t0 = first_rise + settle_clocks*tclk
let t1 = first_rise + clock_count*tclk
let p_sup = v(vdd_src)*i(vsup)
let p_refp = v(vrefp_s)*i(vrefp_src)
let p_refn = v(vrefn_s)*i(vrefn_src)
let p_bias = v(vbias_s)*i(vbias_sup)
let p_inp = v(inp_s)*i(vinp_src)
let p_inn = v(inn_s)*i(vinn_src)
let p_clk = v(phi1_s)*i(vphi1) + v(phi1d_s)*i(vphi1d) + v(phi2_s)*i(vphi2) + v(phi2d_s)*i(vphi2d) + v(phi1h_s)*i(vphi1h)
meas tran m_sup avg p_sup from=$&t0 to=$&t1
meas tran m_refp avg p_refp from=$&t0 to=$&t1
meas tran m_refn avg p_refn from=$&t0 to=$&t1
meas tran m_bias avg p_bias from=$&t0 to=$&t1
meas tran m_inp avg p_inp from=$&t0 to=$&t1
meas tran m_inn avg p_inn from=$&t0 to=$&t1
meas tran m_clk avg p_clk from=$&t0 to=$&t1
let power_mw = 1000*(abs(m_sup) + abs(m_refp) + abs(m_refn) + abs(m_bias) + abs(m_inp) + abs(m_inn) + abs(m_clk))
echo "power_mw = $&power_mw"
let supply_mw = 1000*abs(m_sup)
let reference_mw = 1000*(abs(m_refp) + abs(m_refn))
echo "supply power (mW): $&supply_mw  references (mW): $&reference_mw"

.endc
.end
