allocation bridge transient

.param vdd=1.2
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../rtl/allocation_bridge.spice

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Phase 1 clock, first rise at 20 ns
* The load sets the edge. 110 fF gives the 0.29 ns (10 to 90 %) of the
* buffered phase 1 in the whole-circuit transient at tt.
.param clock_load=110f
vclk clk_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 60n 125n)
rclk clk_source clk 1k
cclk clk vss {clock_load}

* Reset, released before clock 1, asserted again in clock 9 and released
* 5 ns after the rise of clock 10
vrst_n rst_n_source 0 pwl(
+ 0n 0  82.5n 0  82.7n {vdd}  1185n {vdd}
+ 1185.2n 0  1275n 0  1275.2n {vdd}
+ )
rrst_n rst_n_source rst_n 1k

* Freeze from clock 3 to clock 12
vfreeze freeze_source 0 pwl(
+ 0n 0  435n 0  435.2n {vdd}  1560n {vdd}
+ 1560.2n 0
+ )
rfreeze freeze_source freeze 1k

* Chopper enable, held through the first reset, low from clock 6 and raised in
* the second reset
vchop_en chop_en_source 0 pwl(
+ 0n {vdd}  810n {vdd}  810.2n 0  1215n 0
+ 1215.2n {vdd}
+ )
rchop_en chop_en_source chop_en 1k

* Data-weighted rotation, dwa_en from clock 15 to clock 20
vdwa_en dwa_en_source 0 pwl(
+ 0n 0  1935n 0  1935.2n {vdd}  2560n {vdd}
+ 2560.2n 0
+ )
rdwa_en dwa_en_source dwa_en 1k

* Pointer position, 3 then 2 while frozen
vptr_set2 ptr_set2_source 0 pwl(
+ 0n 0
+ )
rptr_set2 ptr_set2_source ptr_set2 1k
vptr_set1 ptr_set1_source 0 pwl(
+ 0n 0  435n 0  435.2n {vdd}
+ )
rptr_set1 ptr_set1_source ptr_set1 1k
vptr_set0 ptr_set0_source 0 pwl(
+ 0n 0  435n 0  435.2n {vdd}  685n {vdd}
+ 685.2n 0
+ )
rptr_set0 ptr_set0_source ptr_set0 1k

* Comparator outputs, 3 ns after each rise
vtherm14 therm14_source 0 pwl(
+ 0n 0  273n 0  273.2n {vdd}  398n {vdd}
+ 398.2n 0  2273n 0  2273.2n {vdd}  2398n {vdd}
+ 2398.2n 0
+ )
rtherm14 therm14_source therm14 1k
vtherm13 therm13_source 0 pwl(
+ 0n 0  273n 0  273.2n {vdd}  398n {vdd}
+ 398.2n 0  898n 0  898.2n {vdd}  1023n {vdd}
+ 1023.2n 0  2523n 0  2523.2n {vdd}  2648n {vdd}
+ 2648.2n 0
+ )
rtherm13 therm13_source therm13 1k
vtherm12 therm12_source 0 pwl(
+ 0n 0  273n 0  273.2n {vdd}  398n {vdd}
+ 398.2n 0  898n 0  898.2n {vdd}  1023n {vdd}
+ 1023.2n 0  1648n 0  1648.2n {vdd}  1773n {vdd}
+ 1773.2n 0  2523n 0  2523.2n {vdd}  2648n {vdd}
+ 2648.2n 0  2773n 0  2773.2n {vdd}  2898n {vdd}
+ 2898.2n 0
+ )
rtherm12 therm12_source therm12 1k
vtherm11 therm11_source 0 pwl(
+ 0n 0  273n 0  273.2n {vdd}  398n {vdd}
+ 398.2n 0  648n 0  648.2n {vdd}  773n {vdd}
+ 773.2n 0  898n 0  898.2n {vdd}  1023n {vdd}
+ 1023.2n 0  1648n 0  1648.2n {vdd}  1773n {vdd}
+ 1773.2n 0  2523n 0  2523.2n {vdd}  2648n {vdd}
+ 2648.2n 0  2773n 0  2773.2n {vdd}  2898n {vdd}
+ 2898.2n 0
+ )
rtherm11 therm11_source therm11 1k
vtherm10 therm10_source 0 pwl(
+ 0n 0  273n 0  273.2n {vdd}  398n {vdd}
+ 398.2n 0  648n 0  648.2n {vdd}  773n {vdd}
+ 773.2n 0  898n 0  898.2n {vdd}  1023n {vdd}
+ 1023.2n 0  1398n 0  1398.2n {vdd}  1523n {vdd}
+ 1523.2n 0  1648n 0  1648.2n {vdd}  1773n {vdd}
+ 1773.2n 0  2148n 0  2148.2n {vdd}  2273n {vdd}
+ 2273.2n 0  2523n 0  2523.2n {vdd}  2648n {vdd}
+ 2648.2n 0  2773n 0  2773.2n {vdd}  2898n {vdd}
+ 2898.2n 0
+ )
rtherm10 therm10_source therm10 1k
vtherm9 therm9_source 0 pwl(
+ 0n 0  273n 0  273.2n {vdd}  398n {vdd}
+ 398.2n 0  648n 0  648.2n {vdd}  773n {vdd}
+ 773.2n 0  898n 0  898.2n {vdd}  1023n {vdd}
+ 1023.2n 0  1148n 0  1148.2n {vdd}  1273n {vdd}
+ 1273.2n 0  1398n 0  1398.2n {vdd}  1523n {vdd}
+ 1523.2n 0  1648n 0  1648.2n {vdd}  1773n {vdd}
+ 1773.2n 0  2148n 0  2148.2n {vdd}  2273n {vdd}
+ 2273.2n 0  2523n 0  2523.2n {vdd}  2648n {vdd}
+ 2648.2n 0  2773n 0  2773.2n {vdd}  2898n {vdd}
+ 2898.2n 0
+ )
rtherm9 therm9_source therm9 1k
vtherm8 therm8_source 0 pwl(
+ 0n 0  273n 0  273.2n {vdd}  523n {vdd}
+ 523.2n 0  648n 0  648.2n {vdd}  773n {vdd}
+ 773.2n 0  898n 0  898.2n {vdd}  1023n {vdd}
+ 1023.2n 0  1148n 0  1148.2n {vdd}  1273n {vdd}
+ 1273.2n 0  1398n 0  1398.2n {vdd}  1523n {vdd}
+ 1523.2n 0  1648n 0  1648.2n {vdd}  1773n {vdd}
+ 1773.2n 0  2023n 0  2023.2n {vdd}  2273n {vdd}
+ 2273.2n 0  2523n 0  2523.2n {vdd}  2648n {vdd}
+ 2648.2n 0  2773n 0  2773.2n {vdd}  2898n {vdd}
+ 2898.2n 0
+ )
rtherm8 therm8_source therm8 1k
vtherm7 therm7_source 0 pwl(
+ 0n {vdd}  148n {vdd}  148.2n 0  273n 0
+ 273.2n {vdd}  523n {vdd}  523.2n 0  648n 0
+ 648.2n {vdd}  773n {vdd}  773.2n 0  898n 0
+ 898.2n {vdd}  1023n {vdd}  1023.2n 0  1148n 0
+ 1148.2n {vdd}  1273n {vdd}  1273.2n 0  1398n 0
+ 1398.2n {vdd}  1523n {vdd}  1523.2n 0  1648n 0
+ 1648.2n {vdd}  1773n {vdd}  1773.2n 0  2023n 0
+ 2023.2n {vdd}  2398n {vdd}  2398.2n 0  2523n 0
+ 2523.2n {vdd}  2648n {vdd}  2648.2n 0  2773n 0
+ 2773.2n {vdd}  2898n {vdd}  2898.2n 0
+ )
rtherm7 therm7_source therm7 1k
vtherm6 therm6_source 0 pwl(
+ 0n {vdd}  148n {vdd}  148.2n 0  273n 0
+ 273.2n {vdd}  773n {vdd}  773.2n 0  898n 0
+ 898.2n {vdd}  1023n {vdd}  1023.2n 0  1148n 0
+ 1148.2n {vdd}  1523n {vdd}  1523.2n 0  1648n 0
+ 1648.2n {vdd}  1773n {vdd}  1773.2n 0  2023n 0
+ 2023.2n {vdd}  2273n {vdd}  2273.2n 0  2523n 0
+ 2523.2n {vdd}  2648n {vdd}  2648.2n 0  2773n 0
+ 2773.2n {vdd}  2898n {vdd}  2898.2n 0
+ )
rtherm6 therm6_source therm6 1k
vtherm5 therm5_source 0 pwl(
+ 0n {vdd}  148n {vdd}  148.2n 0  273n 0
+ 273.2n {vdd}  773n {vdd}  773.2n 0  898n 0
+ 898.2n {vdd}  1023n {vdd}  1023.2n 0  1148n 0
+ 1148.2n {vdd}  1273n {vdd}  1273.2n 0  1398n 0
+ 1398.2n {vdd}  1773n {vdd}  1773.2n 0  2023n 0
+ 2023.2n {vdd}  2273n {vdd}  2273.2n 0  2523n 0
+ 2523.2n {vdd}  2898n {vdd}  2898.2n 0
+ )
rtherm5 therm5_source therm5 1k
vtherm4 therm4_source 0 pwl(
+ 0n {vdd}  148n {vdd}  148.2n 0  273n 0
+ 273.2n {vdd}  1023n {vdd}  1023.2n 0  1148n 0
+ 1148.2n {vdd}  1773n {vdd}  1773.2n 0  2023n 0
+ 2023.2n {vdd}  2273n {vdd}  2273.2n 0  2523n 0
+ 2523.2n {vdd}
+ )
rtherm4 therm4_source therm4 1k
vtherm3 therm3_source 0 pwl(
+ 0n {vdd}  148n {vdd}  148.2n 0  273n 0
+ 273.2n {vdd}  773n {vdd}  773.2n 0  898n 0
+ 898.2n {vdd}  1023n {vdd}  1023.2n 0  1148n 0
+ 1148.2n {vdd}  1773n {vdd}  1773.2n 0  1898n 0
+ 1898.2n {vdd}  2273n {vdd}  2273.2n 0  2523n 0
+ 2523.2n {vdd}
+ )
rtherm3 therm3_source therm3 1k
vtherm2 therm2_source 0 pwl(
+ 0n {vdd}  148n {vdd}  148.2n 0  273n 0
+ 273.2n {vdd}  1023n {vdd}  1023.2n 0  1148n 0
+ 1148.2n {vdd}  1273n {vdd}  1273.2n 0  1398n 0
+ 1398.2n {vdd}  1773n {vdd}  1773.2n 0  1898n 0
+ 1898.2n {vdd}  2273n {vdd}  2273.2n 0  2523n 0
+ 2523.2n {vdd}
+ )
rtherm2 therm2_source therm2 1k
vtherm1 therm1_source 0 pwl(
+ 0n {vdd}  148n {vdd}  148.2n 0  273n 0
+ 273.2n {vdd}  773n {vdd}  773.2n 0  898n 0
+ 898.2n {vdd}  1023n {vdd}  1023.2n 0  1148n 0
+ 1148.2n {vdd}  2273n {vdd}  2273.2n 0  2523n 0
+ 2523.2n {vdd}
+ )
rtherm1 therm1_source therm1 1k
vtherm0 therm0_source 0 pwl(
+ 0n {vdd}  148n {vdd}  148.2n 0  273n 0
+ 273.2n {vdd}  2398n {vdd}  2398.2n 0  2523n 0
+ 2523.2n {vdd}
+ )
rtherm0 therm0_source therm0 1k

* Logic under test
xlogic
+ clk rst_n freeze chop_en dwa_en ptr_set2 ptr_set1 ptr_set0 therm14 therm13
+ therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0
+ p7 p6 p5 p4 p3 p2 p1 p0
+ n7 n6 n5 n4 n3 n2 n1 n0
+ z7 z6 z5 z4 z3 z2 z1 z0
+ bin3 bin2 bin1 bin0 code3 code2 code1 code0
+ ptr2 ptr1 ptr0 chop
+ vdd vss allocation_bridge

* Switch driver inputs
cload_p7 p7 vss 10f
cload_p6 p6 vss 10f
cload_p5 p5 vss 10f
cload_p4 p4 vss 10f
cload_p3 p3 vss 10f
cload_p2 p2 vss 10f
cload_p1 p1 vss 10f
cload_p0 p0 vss 10f
cload_n7 n7 vss 10f
cload_n6 n6 vss 10f
cload_n5 n5 vss 10f
cload_n4 n4 vss 10f
cload_n3 n3 vss 10f
cload_n2 n2 vss 10f
cload_n1 n1 vss 10f
cload_n0 n0 vss 10f
cload_z7 z7 vss 10f
cload_z6 z6 vss 10f
cload_z5 z5 vss 10f
cload_z4 z4 vss 10f
cload_z3 z3 vss 10f
cload_z2 z2 vss 10f
cload_z1 z1 vss 10f
cload_z0 z0 vss 10f
cload_bin3 bin3 vss 10f
cload_bin2 bin2 vss 10f
cload_bin1 bin1 vss 10f
cload_bin0 bin0 vss 10f
cload_code3 code3 vss 10f
cload_code2 code2 vss 10f
cload_code1 code1 vss 10f
cload_code0 code0 vss 10f
cload_ptr2 ptr2 vss 10f
cload_ptr1 ptr1 vss 10f
cload_ptr0 ptr0 vss 10f
cload_chop chop vss 10f

.control
set wr_singlescale
set wr_vecnames
tran 5n 3005n
meas tran clock_rise trig v(clk) val=0.12 rise=2 targ v(clk) val=1.08 rise=2
linearize
wrdata allocation_cosim.txt
+ v(clk) v(rst_n) v(freeze) v(chop_en) v(dwa_en) v(ptr_set2) v(ptr_set1) v(ptr_set0) v(therm14)
+ v(therm13)
+ v(therm12) v(therm11) v(therm10) v(therm9) v(therm8) v(therm7) v(therm6) v(therm5)
+ v(therm4) v(therm3) v(therm2) v(therm1) v(therm0) v(p7) v(p6) v(p5)
+ v(p4) v(p3) v(p2) v(p1) v(p0) v(n7) v(n6) v(n5)
+ v(n4) v(n3) v(n2) v(n1) v(n0) v(z7) v(z6) v(z5)
+ v(z4) v(z3) v(z2) v(z1) v(z0) v(bin3) v(bin2) v(bin1)
+ v(bin0) v(code3) v(code2) v(code1) v(code0) v(ptr2) v(ptr1) v(ptr0)
+ v(chop)
quit
.endc

.end
