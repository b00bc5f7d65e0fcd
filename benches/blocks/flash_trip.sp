flash trip points on the second integrator
* The second integrator and the flash run as in the loop, from their own
* clock buffers, with DAC2 held at code 8. The driver writes staircase.spice:
* an I1 source level for every clock, so that each phase 2 moves I2 to the
* next level of the round. The comparators decide on every phase 1 rise and
* kick I2 and the ladder taps as in the loop. The driver reads I2 1 ns before
* the rise and aims the levels of the next round between the nearest levels
* decided low and high of every comparator.

.include levels/integrator2.spice
.include levels/flash.spice

* supply, references and bias
vsup vdd_src 0 pwl(0 0 50n {vdd})
rsup vdd_src vdd 0.5
vrefp_src vrefp_s 0 pwl(0 0 50n 1.0)
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 pwl(0 0 50n 0.2)
rrefn vrefn_s vrefn 10
vbias_sup vbias_s 0 pwl(0 0 50n {vdd})
ibias_src vbias_s ibias 10u
rbias vbias_s ibias 10Meg
xbias ibias ib1 ib2 vdd 0 bias
xladder vrefp vrefn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi 0 ladder

* bench phases and their buffers
vphi1 phi1_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 59.8n 125n)
rphi1 phi1_s phi1_in 50
vphi1d phi1d_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 60.8n 125n)
rphi1d phi1d_s phi1d_in 50
vphi2 phi2_s 0 pulse(0 {vdd} 67.5n 0.2n 0.2n 59.8n 125n)
rphi2 phi2_s phi2_in 50
vphi2d phi2d_s 0 pulse(0 {vdd} 67.5n 0.2n 0.2n 60.8n 125n)
rphi2d phi2d_s phi2d_in 50
xclocks phi1_in phi1d_in phi2_in phi2d_in phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 clocks

* I1 levels from the driver and DAC2 at code 8
.include staircase.spice
ri1p i1p_s i1p 100
ri1n i1n_s i1n 100
vlow low_s 0 0
rlow low_s low 2k
vhigh high_s 0 pwl(0 0 50n {vdd})
rhigh high_s high 2k

* second integrator and flash
xint2 i1p i1n vrefp vrefn vcm vcmi i2p i2n low low low high
+ ib2 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 integrator2
xflash i2p i2n tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm phi1
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 vdd 0 flash

.ic v(xint2.vgp)=0.3 v(xint2.vgn)=0.3
* At trtol 7 a clock took 170 time points against 297 at trtol 1, and every trip
* bracket at tt overlapped the one of the trtol 1 sweep in 5 mV steps. With the
* default abstol and vntol, trtol 7 stopped on "timestep too small" during the
* supply ramp at ss_hot and in two tt samples. abstol 1e-10 and vntol 1e-5 ran
* them all, with the same decisions and I2 levels within 0.03 mV of trtol 1.
.option reltol=1e-3 trtol=7 abstol=1e-10 vntol=1e-5

.control
save v(i2p) v(i2n) v(vdd) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
+ v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
tran 0.1n $&stop_time 0 5n uic
let i2 = v(i2p) - v(i2n)
let i2_common = (v(i2p) + v(i2n)) / 2
wrdata flash_trip.txt i2 v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
+ v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) i2_common v(vdd)
rusage time
.endc
