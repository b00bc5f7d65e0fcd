modulator sine testbench
* A -3 dBFS sine at 125 kHz is converted for 24 settling clocks and a record
* of 96 clocks. benches/modulator_sine.py filters the codes, fits the known
* sine and runs the model on the same sine from the states at clock 24.

.include benches/modulator_harness.spice

.param dwa_mode=0
.csparam dwa_mode={dwa_mode}
.param amplitude=0.5664
.param frequency=125k
.param settle_clocks=24
.param record_clocks=96
.csparam amplitude={amplitude}
.csparam frequency={frequency}
.csparam settle_clocks={settle_clocks}
.csparam record_clocks={record_clocks}
.csparam clock_count={settle_clocks + record_clocks}

* differential sine around 0.6 V, zero phase at t = 0
vinp_src inp_s 0 sin(0.6 {amplitude/2} {frequency} 0 0 0)
vinn_src inn_s 0 sin(0.6 {-amplitude/2} {frequency} 0 0 0)

.control
save v(code3) v(code2) v(code1) v(code0) v(ptr2) v(ptr1) v(ptr0) v(vdd_src)
+ v(xcore.i1p) v(xcore.i1n) v(xcore.i2p) v(xcore.i2n)
.include benches/modulator_run.spice

* integrator states that clock 24 starts from, for the model
let t_start = first_rise + settle_clocks*tclk - 1e-9
meas tran start_i1p find v(xcore.i1p) at=$&t_start
meas tran start_i1n find v(xcore.i1n) at=$&t_start
meas tran start_i2p find v(xcore.i2p) at=$&t_start
meas tran start_i2n find v(xcore.i2n) at=$&t_start
let start_i1_v = start_i1p - start_i1n
let start_i2_v = start_i2p - start_i2n
echo "start_i1_v = $&start_i1_v"
echo "start_i2_v = $&start_i2_v"

* record the stimulus for the post script
* The input is sampled at the end of phase 1, 60 ns after its rise.
echo "frequency_hz $&frequency" > stimulus.txt
echo "amplitude_v $&amplitude" >> stimulus.txt
echo "clock_s $&tclk" >> stimulus.txt
echo "first_clock_s $&first_rise" >> stimulus.txt
echo "sample_offset_s 60e-9" >> stimulus.txt
echo "phase_rad 0" >> stimulus.txt
echo "settle_clocks $&settle_clocks" >> stimulus.txt
echo "record_clocks $&record_clocks" >> stimulus.txt

.endc
.end
