* modulator core
* Both integrators, the flash on its ladder, the clock buffers and bias, and
* the allocation logic in the transient through its digital bridge.
.subckt modulator_core inp inn vrefp vrefn ibias phi1_in phi1d_in phi2_in phi2d_in phi1h_in
+ rst_n freeze chop_en dwa_en ptr_set2 ptr_set1 ptr_set0 code3 code2 code1 code0 ptr2 ptr1 ptr0 vdd vss

* clocks and bias
xclocks phi1_in phi1d_in phi2_in phi2d_in phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss clocks
xbias ibias ib1 ib2 vdd vss bias

* references
xladder vrefp vrefn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi vss ladder

* loop filter
xint1 inp inn vrefp vrefn vcm vcmi i1p i1n
+ p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 z0 z1 z2 z3 z4 z5 z6 z7
+ chop ib1 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss integrator1
xint2 i1p i1n vrefp vrefn vcm vcmi i2p i2n bin0 bin1 bin2 bin3
+ ib2 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss integrator2

* quantizer
xflash i2p i2n tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi ibias
+ phi1 phi1b phi1d phi2 phi1h_in
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 vdd vss flash

* allocation logic
xlogic phi1 rst_n freeze chop_en dwa_en ptr_set2 ptr_set1 ptr_set0
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ p7 p6 p5 p4 p3 p2 p1 p0 n7 n6 n5 n4 n3 n2 n1 n0 z7 z6 z5 z4 z3 z2 z1 z0
+ bin3 bin2 bin1 bin0 code3 code2 code1 code0 ptr2 ptr1 ptr0 chop vdd vss allocation_bridge
.ends modulator_core
