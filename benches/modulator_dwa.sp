modulator data-weighted rotation testbench
* A +0.03 V differential DC input is converted for 80 clocks after reset with
* dwa_en held high through it. The input sits between codes 7 and 9, so the
* loop gives codes 6 to 9 and both pointers move. Clock n is the n-th phase 1
* rise after rst_n is released, at 5 ns + n x 125 ns.

.include benches/modulator_harness.spice

.param dwa_mode=1
.csparam dwa_mode={dwa_mode}
.param vin_diff=0.03
.csparam vin_diff={vin_diff}
.param settle_clocks=16
.param clock_count=80
.csparam settle_clocks={settle_clocks}
.csparam clock_count={clock_count}

* differential DC input around 0.6 V
vinp_src inp_s 0 {0.6 + vin_diff/2}
vinn_src inn_s 0 {0.6 - vin_diff/2}

.control
save v(code3) v(code2) v(code1) v(code0) v(ptr2) v(ptr1) v(ptr0) v(vdd_src)
.include benches/modulator_run.spice

* mean code of clocks 16 to 79 and its input-referred error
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

.endc
.end
