first integrator settling testbench
* Both integrators take codes 8, 7, 7 and 8 in turn, which keeps I1 within
* 15 mV of zero while OTA1's common mode settles. The input steps from 0 to
* +0.8 V differential ahead of the phase 1 of clock 32, and the phase 2 of
* clock 32 integrates it with code 8 (every element at zero). That phase 2 is
* held four times as long as a normal one and the run ends with it, so its
* first 60 ns are exactly a normal phase 2. The settling time runs from the
* phase 2 rise to the last time the output leaves a band of 0.1 % of the step
* around its value at the end of the long phase.

* blocks other than the drawn DAC
.include cells/dac1_drive.spice
.include cells/ota.spice
.include cells/ota1.spice
.include cells/chopper.spice
.include cells/cmfb.spice
.include cells/bias.spice
.include cells/ladder.spice
.include cells/clocks.spice
.include cells/sampler2.spice
.include cells/dac2.spice
.include levels/integrator1.spice
.include levels/integrator2.spice

* supply, references and bias
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vrefp_src vrefp_s 0 1.0
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 0.2
rrefn vrefn_s vrefn 10
vbias_sup vbias_s 0 {vdd}
ibias_src vbias_s ibias 10u
rbias vbias_s ibias 10Meg
xbias ibias ib1 ib2 vdd 0 bias
xladder vrefp vrefn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi 0 ladder

* phases of clocks 0 to 32, the phase 2 of clock 32 held from 4067.5 ns to the end
vphi1 phi1_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 59.8n 125n 33)
rphi1 phi1_s phi1_in 50
vphi1d phi1d_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 60.8n 125n 33)
rphi1d phi1d_s phi1d_in 50
vphi2 phi2_s phi2_long pulse(0 {vdd} 67.5n 0.2n 0.2n 59.8n 125n 32)
vphi2_long phi2_long 0 pwl(0 0 4067.5n 0 4067.7n {vdd})
rphi2 phi2_s phi2_in 50
vphi2d phi2d_s phi2d_long pulse(0 {vdd} 67.5n 0.2n 0.2n 60.8n 125n 32)
vphi2d_long phi2d_long 0 pwl(0 0 4067.5n 0 4067.7n {vdd})
rphi2d phi2d_s phi2d_in 50
xclocks phi1_in phi1d_in phi2_in phi2d_in phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 clocks

* input step 20 ns before the phase 1 rise of clock 32
vinp_src inp_s 0 pwl(0 0.6 3985n 0.6 3985.2n 1.0)
rinp inp_s inp 100
vinn_src inn_s 0 pwl(0 0.6 3985n 0.6 3985.2n 0.2)
rinn inn_s inn 100

* codes 8, 7, 7 and 8 in turn, changed 20 ns after each phase 1 rise
* Code 8 (every element at zero) steps I1 by -10 mV and code 7 by +10 mV.
* Clocks 31 and 32 take code 8. I2 is open and drifts by a few mV a clock,
* which does not change its load on I1, since Ca2 samples I1 against vcmi.
vcode7 code7_s 0 pulse(0 {vdd} 150n 0.2n 0.2n 249.8n 500n 8)
rcode7 code7_s code7 2k
vcode8 code8_s 0 pulse({vdd} 0 150n 0.2n 0.2n 249.8n 500n 8)
rcode8 code8_s code8 2k
vlow low_s 0 0
rlow low_s low 2k
vhigh high_s 0 {vdd}
rhigh high_s high 2k

* chopper state toggling 10 ns after each phase 1 rise
* chop toggles as the logic drives it, so that the step of I1 at the toggle
* of clock 32 must settle within its phase 1 and the phase 2 step starts from
* where it left I1. The long phase 2 has no phase 1 rise, so chop stays put.
vchop chop_s chop_last pulse(0 {vdd} 15n 0.1n 0.1n 124.9n 250n 16)
vchop_last chop_last 0 pwl(0 0 4015n 0 4015.1n {vdd})
rchop chop_s chop 2k

* first integrator, loaded by the second
xint1 inp inn vrefp vrefn vcm vcmi i1p i1n
+ low low low low low low low low code7 low low low low low low low code8 high high high high high high high
+ chop ib1 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 integrator1
xint2 i1p i1n vrefp vrefn vcm vcmi i2p i2n code7 code7 code7 code8
+ ib2 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 integrator2

* flash input capacitors on I2
* Each comparator's input capacitors, in series with its stage inputs, join
* I2 at the phase 2 rise and go to the taps 10 ns after the phase 1 rise. The
* whole flash held in phase 2 showed I2 65 to 66 fF a side in common mode and
* 122 to 125 fF in difference (AC at tt and ff_cold), so each plate here has
* 65 fF to ground and 28.5 fF across, and takes the taps' mean from vcm. Each
* switch stands for the cell's fifteen, and bench sources stand for the drive.
* The long phase 2 of clock 32 keeps the plates on I2.
vi2on i2on_s i2on_long pulse(0 {vdd} 67.5n 0.2n 0.2n 72.3n 125n 32)
vi2on_long i2on_long 0 pwl(0 0 4067.5n 0 4067.7n {vdd})
ri2on i2on_s i2on 50
ei2onb i2onb 0 vdd i2on 1
vtapon tapon_s 0 pulse(0 {vdd} 15.5n 0.2n 0.2n 50.3n 125n 33)
rtapon tapon_s tapon 50
etaponb taponb 0 vdd tapon 1
xs1pn i2p i2on fp 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=15
xs1pp i2p i2onb fp vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=15
xs1nn i2n i2on fn 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=15
xs1np i2n i2onb fn vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=15
xs2pn vcm tapon fp 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=15
xs2pp vcm taponb fp vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=15
xs2nn vcm tapon fn 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=15
xs2np vcm taponb fn vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=15
xcfp fp 0 cap_cmim w=6.53u l=6.53u   $ 65 fF
xcfn fn 0 cap_cmim w=6.53u l=6.53u
xcfd fp fn cap_cmim w=4.306u l=4.306u   $ 28.5 fF

.ic v(xint1.vgp)=0.3 v(xint1.vgn)=0.3 v(xint2.vgp)=0.3 v(xint2.vgn)=0.3
.option method=gear reltol=1e-4

.control
save v(i1p) v(i1n)

* run clocks 0 to 31 at a 7.4 ns largest step, then the step clock at 0.2 ns
* With nostepsizelimit set, the largest step is the stored span over 50, and
* the span starts 5 ns ahead of the phase 2 rise of clock 31. Clearing it
* before resume makes tran take its 0.2 ns tstep as the largest step from
* 3975 ns on, ahead of the input step and the phase 1 rise of clock 32.
set nostepsizelimit
stop when time > 3975n
tran 0.2n 4.3075u 3.9375u uic
unset nostepsizelimit
delete all
resume
let d = v(i1p) - v(i1n)
let cm = (v(i1p) + v(i1n))/2

* phase 2 of clock 32 rises at 5 + 32 x 125 + 62.5 ns and is held for 240 ns
let t_rise = 5e-9 + 32*125e-9 + 62.5e-9
let t_ref = t_rise + 239.5e-9
meas tran d_start find d at=$&t_rise
meas tran d_ref find d at=$&t_ref
meas tran cm_start find cm at=$&t_rise
let t_before = t_rise - 125e-9
meas tran cm_before find cm at=$&t_before
let step = d_ref - d_start
let band = abs(step)*1e-3
let error = abs(d - d_ref)
meas tran t_out when error=$&band cross=last from=$&t_rise to=$&t_ref
let settle_ns = (t_out - t_rise)*1e9
let cm_mv = cm_start*1e3
let cm_drift_mv = (cm_start - cm_before)*1e3
echo "step_v = $&step"
echo "settle_ns = $&settle_ns"
echo "cm_mv = $&cm_mv"
echo "cm_drift_mv = $&cm_drift_mv"

* simulator cost
rusage time totiter traniter tranpoints
.endc
.end
