loop filter block run
* Both integrators with their real OTAs, DAC1 (extracted where drawn), DAC2 and
* sampler2 convert a code sequence that the driver writes into codes.spice:
* one PWL source a DAC control and one for the input. The driver reads I1 and
* I2 at the end of every phase 2 and solves the element charges, the input and
* interstage gains, the scale of DAC2 (whose bit proportions its own block run
* measures), and the settling time constant and slew rate of the first
* integrator. After four zero clocks, the clocks after the fitted ones give
* groups of eight, four and two elements, then of two, four and eight, each +1
* and then -1 with the input that it gives back, so that I1 hardly moves, and
* the difference of the +1 and -1 charges comes from those in both orders,
* apart from what a static input nonlinearity leaves in them. The flash is
* left out: it only loads
* OTA2, whose settling into the flash the flash trip run measures. In scratch
* runs at tt on the netlist of the clean-clone sign-off run of cca374d, this
* run took 120 s of CPU without the flash against 167 s with it, and the
* interstage gain, the offset of I2 and the DAC2 weights moved by at most
* 20 uV of I2.

.include levels/integrator1.spice
.include levels/integrator2.spice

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

* codes and input from the driver
.include codes.spice
rinp inp_s inp 100
rinn inn_s inn 100

* hold the chopper straight
* The fit has one offset term, so the chopper stays in one state as it does
* with chop_en low.
vchop chop_s 0 0
rchop chop_s chop 2k

* both integrators
xint1 inp inn vrefp vrefn vcm vcmi i1p i1n
+ p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 z0 z1 z2 z3 z4 z5 z6 z7
+ chop ib1 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 integrator1
xint2 i1p i1n vrefp vrefn vcm vcmi i2p i2n bin0 bin1 bin2 bin3
+ ib2 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 integrator2

.ic v(xint1.vgp)=0.3 v(xint1.vgn)=0.3 v(xint2.vgp)=0.3 v(xint2.vgn)=0.3
.option reltol=1e-3

.control
save v(i1p) v(i1n) v(i2p) v(i2n) v(xint1.ainp) v(xint1.ainn)
tran 0.1n $&stop_time 0 5n uic
let i1 = v(i1p) - v(i1n)
let i2 = v(i2p) - v(i2n)
wrdata integrators.txt i1 i2

* OTA1's input between its choppers, for the offset that the switched loop holds
let ain = v(xint1.ainp) - v(xint1.ainn)
wrdata ota1_input.txt ain
rusage time totiter traniter tranpoints
.endc
