start-up testbench
* Supply, references and input ramp from zero over 2 us with every capacitor
* discharged. Both integrators run their own CMFB and bias, with codes 7 and
* 8 alternating so that neither integrator drifts, and the flash's input
* capacitors switch between I2 and the taps. The figure is the worst
* output common-mode error of either integrator during clock 40, switching
* glitches included; the settled error at the end of each phase is printed too.

.include levels/integrator1.spice
.include levels/integrator2.spice
.include benches/flash_load.spice

* ramped supply, references and input
vsup vdd_src 0 pwl(0 0 2u {vdd})
rsup vdd_src vdd 0.5
vrefp_src vrefp_s 0 pwl(0 0 2u 1.0)
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 pwl(0 0 2u 0.2)
rrefn vrefn_s vrefn 10
vin_src in_s 0 pwl(0 0 2u 0.6)
rinp in_s inp 100
rinn in_s inn 100

* bias current from the ramped supply
vbias_sup vbias_s 0 pwl(0 0 2u {vdd})
ibias_src vbias_s ibias 10u
rbias vbias_s ibias 10Meg
xbias ibias ib1 ib2 vdd 0 bias
xladder vrefp vrefn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi 0 ladder

* phases from t = 0
vphi1 phi1_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 59.8n 125n)
rphi1 phi1_s phi1_in 50
vphi1d phi1d_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 60.8n 125n)
rphi1d phi1d_s phi1d_in 50
vphi2 phi2_s 0 pulse(0 {vdd} 67.5n 0.2n 0.2n 59.8n 125n)
rphi2 phi2_s phi2_in 50
vphi2d phi2d_s 0 pulse(0 {vdd} 67.5n 0.2n 0.2n 60.8n 125n)
rphi2d phi2d_s phi2d_in 50
vphi1h phi1h_s 0 pulse(0 {vdd} 15n 0.2n 0.2n 29.8n 125n)
rphi1h phi1h_s phi1h_in 50
xclocks phi1_in phi1d_in phi2_in phi2d_in phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 clocks

* codes 7 and 8 on alternate clocks, changed 20 ns after each phase 1 rise
vodd odd_s 0 pulse(0 {vdd} 25n 0.2n 0.2n 124.8n 250n)
rodd odd_s odd 2k
veven even_s 0 pulse({vdd} 0 25n 0.2n 0.2n 124.8n 250n)
reven even_s even 2k
vlow low_s 0 0
rlow low_s low 2k
vhigh high_s 0 {vdd}
rhigh high_s high 2k

* chopper state toggling 10 ns after each phase 1 rise
* chop toggles as the logic drives it, because each toggle steps I1 and the
* common mode must recover from it as in the loop.
vchop chop_s 0 pulse(0 {vdd} 15n 0.1n 0.1n 124.9n 250n)
rchop chop_s chop 2k

* both integrators
xint1 inp inn vrefp vrefn vcm vcmi i1p i1n
+ low low low low low low low low odd low low low low low low low even high high high high high high high
+ chop ib1 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 integrator1
xint2 i1p i1n vrefp vrefn vcm vcmi i2p i2n odd odd odd even
+ ib2 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 integrator2

* flash as I2, the taps and vcmi see it
xflash i2p i2n tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi ibias
+ phi1 phi1b phi1d phi2 phi1h_in
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 vdd 0 flash_load

* gear at reltol 1e-3 read the ff_cold figure 0.7 mV above reltol 1e-4 in
* 57 % of its time, so the figure errs on the safe side. A largest step of
* 5 ns, as in the other transients, read every corner within 0.01 mV of 1 ns
* in less time, because the glitches set the step near the edges.
.option method=gear reltol=1e-3

.control
save v(i1p) v(i1n) v(i2p) v(i2n)
tran 1n 5.13u 0 5n uic
let cm1 = abs((v(i1p) + v(i1n))/2 - 0.6)
let cm2 = abs((v(i2p) + v(i2n))/2 - 0.6)

* clock 40 runs from its phase 1 rise at 5 + 39 x 125 ns
let t0 = 5e-9 + 40*125e-9 - 125e-9
let t1 = t0 + 125e-9
meas tran e1 max cm1 from=$&t0 to=$&t1
meas tran e2 max cm2 from=$&t0 to=$&t1
let cm_error_mv = 1000*max(e1, e2)
let cm1_mv = 1000*e1
let cm2_mv = 1000*e2
echo "integrator CM errors (mV): $&cm1_mv $&cm2_mv"
echo "cm_error_mv = $&cm_error_mv"

* settled values at the end of each phase of clock 40, printed beside the bound figure
let t_end1 = t0 + 59e-9
let t_end2 = t0 + 122e-9
meas tran s11 find cm1 at=$&t_end1
meas tran s12 find cm1 at=$&t_end2
meas tran s21 find cm2 at=$&t_end1
meas tran s22 find cm2 at=$&t_end2
let cm_settled_mv = 1000*max(max(s11, s12), max(s21, s22))
echo "cm_settled_mv = $&cm_settled_mv"

* simulator cost
rusage time totiter traniter tranpoints
.endc
.end
