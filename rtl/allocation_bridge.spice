* Allocation logic bridge

.subckt allocation_bridge
+ clk rst_n freeze chop_en dwa_en ptr_set2 ptr_set1 ptr_set0 therm14 therm13
+ therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0
+ p7 p6 p5 p4 p3 p2 p1 p0
+ n7 n6 n5 n4 n3 n2 n1 n0
+ z7 z6 z5 z4 z3 z2 z1 z0
+ bin3 bin2 bin1 bin0 code3 code2 code1 code0
+ ptr2 ptr1 ptr0 chop
+ vdd vss

* Bridge models
* The clock has one threshold at half the supply, as a CMOS input has. With
* two thresholds the bridge passes an unknown state while an edge lies between
* them, and Verilog takes both 0 to x and x to 1 as a rising edge, so a slow
* phase 1 edge clocked the pointer twice. The data inputs keep the band between
* two thresholds that the first circuit converted with, because one of eight DC
* runs with one threshold on every input (at xtrtol 2) left the logic holding a
* code that its comparator outputs did not give.
.model allocation_clock adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=0.1n fall_delay=0.1n
.model allocation_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd}
+ rise_delay=0.1n fall_delay=0.1n
.model allocation_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-12 t_rise=0.1n t_fall=0.1n

* ngspice passes this string to Icarus in lower case, so the path must be
* lower case. signoff replaces $ROOT by a link in the run folder. A plain run
* needs a link named $root to the project root in its own folder.
* The delay is 10 ns, longer than the 5 ns largest step of the whole-circuit
* transient, so that d_cosim never cuts a step short behind the logic's own
* time. The outputs still settle long before phase 2.
.model allocation_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/allocation_cosim.vvp"] delay=10n

* Sense inputs
aclock [ clk ] [ d_clk ] allocation_clock
ainputs [
+ rst_n freeze chop_en dwa_en ptr_set2 ptr_set1 ptr_set0 therm14 therm13
+ therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0
+ ] [
+ d_rst_n d_freeze d_chop_en d_dwa_en d_ptr_set2 d_ptr_set1 d_ptr_set0 d_therm14 d_therm13
+ d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5
+ d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+ ] allocation_in

* Run allocation logic
alogic [
+ d_clk d_rst_n d_freeze d_chop_en d_dwa_en d_ptr_set2 d_ptr_set1 d_ptr_set0 d_therm14 d_therm13
+ d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5
+ d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+ ] [
+ q_p7 q_p6 q_p5 q_p4 q_p3 q_p2 q_p1 q_p0
+ q_n7 q_n6 q_n5 q_n4 q_n3 q_n2 q_n1 q_n0
+ q_z7 q_z6 q_z5 q_z4 q_z3 q_z2 q_z1 q_z0
+ q_bin3 q_bin2 q_bin1 q_bin0 q_code3 q_code2 q_code1 q_code0
+ q_ptr2 q_ptr1 q_ptr0 q_chop
+ ] allocation_logic

* Drive outputs
aoutputs [
+ q_p7 q_p6 q_p5 q_p4 q_p3 q_p2 q_p1 q_p0
+ q_n7 q_n6 q_n5 q_n4 q_n3 q_n2 q_n1 q_n0
+ q_z7 q_z6 q_z5 q_z4 q_z3 q_z2 q_z1 q_z0
+ q_bin3 q_bin2 q_bin1 q_bin0 q_code3 q_code2 q_code1 q_code0
+ q_ptr2 q_ptr1 q_ptr0 q_chop
+ ] [
+ a_p7 a_p6 a_p5 a_p4 a_p3 a_p2 a_p1 a_p0
+ a_n7 a_n6 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0
+ a_z7 a_z6 a_z5 a_z4 a_z3 a_z2 a_z1 a_z0
+ a_bin3 a_bin2 a_bin1 a_bin0 a_code3 a_code2 a_code1 a_code0
+ a_ptr2 a_ptr1 a_ptr0 a_chop
+ ] allocation_out

* Standard-cell output resistance, 2 kOhm in rppd
* w = 0.5 um and l = 3.66 um give 2.00 kOhm at tt (1.81 kOhm ff_cold, 2.21 kOhm ss_hot),
* close to the output resistance of a small standard-cell driver.
xr_p7 a_p7 p7 vss rppd w=0.5e-6 l=3.66e-6
xr_p6 a_p6 p6 vss rppd w=0.5e-6 l=3.66e-6
xr_p5 a_p5 p5 vss rppd w=0.5e-6 l=3.66e-6
xr_p4 a_p4 p4 vss rppd w=0.5e-6 l=3.66e-6
xr_p3 a_p3 p3 vss rppd w=0.5e-6 l=3.66e-6
xr_p2 a_p2 p2 vss rppd w=0.5e-6 l=3.66e-6
xr_p1 a_p1 p1 vss rppd w=0.5e-6 l=3.66e-6
xr_p0 a_p0 p0 vss rppd w=0.5e-6 l=3.66e-6
xr_n7 a_n7 n7 vss rppd w=0.5e-6 l=3.66e-6
xr_n6 a_n6 n6 vss rppd w=0.5e-6 l=3.66e-6
xr_n5 a_n5 n5 vss rppd w=0.5e-6 l=3.66e-6
xr_n4 a_n4 n4 vss rppd w=0.5e-6 l=3.66e-6
xr_n3 a_n3 n3 vss rppd w=0.5e-6 l=3.66e-6
xr_n2 a_n2 n2 vss rppd w=0.5e-6 l=3.66e-6
xr_n1 a_n1 n1 vss rppd w=0.5e-6 l=3.66e-6
xr_n0 a_n0 n0 vss rppd w=0.5e-6 l=3.66e-6
xr_z7 a_z7 z7 vss rppd w=0.5e-6 l=3.66e-6
xr_z6 a_z6 z6 vss rppd w=0.5e-6 l=3.66e-6
xr_z5 a_z5 z5 vss rppd w=0.5e-6 l=3.66e-6
xr_z4 a_z4 z4 vss rppd w=0.5e-6 l=3.66e-6
xr_z3 a_z3 z3 vss rppd w=0.5e-6 l=3.66e-6
xr_z2 a_z2 z2 vss rppd w=0.5e-6 l=3.66e-6
xr_z1 a_z1 z1 vss rppd w=0.5e-6 l=3.66e-6
xr_z0 a_z0 z0 vss rppd w=0.5e-6 l=3.66e-6
xr_bin3 a_bin3 bin3 vss rppd w=0.5e-6 l=3.66e-6
xr_bin2 a_bin2 bin2 vss rppd w=0.5e-6 l=3.66e-6
xr_bin1 a_bin1 bin1 vss rppd w=0.5e-6 l=3.66e-6
xr_bin0 a_bin0 bin0 vss rppd w=0.5e-6 l=3.66e-6
xr_code3 a_code3 code3 vss rppd w=0.5e-6 l=3.66e-6
xr_code2 a_code2 code2 vss rppd w=0.5e-6 l=3.66e-6
xr_code1 a_code1 code1 vss rppd w=0.5e-6 l=3.66e-6
xr_code0 a_code0 code0 vss rppd w=0.5e-6 l=3.66e-6
xr_ptr2 a_ptr2 ptr2 vss rppd w=0.5e-6 l=3.66e-6
xr_ptr1 a_ptr1 ptr1 vss rppd w=0.5e-6 l=3.66e-6
xr_ptr0 a_ptr0 ptr0 vss rppd w=0.5e-6 l=3.66e-6
xr_chop a_chop chop vss rppd w=0.5e-6 l=3.66e-6

.ends allocation_bridge
