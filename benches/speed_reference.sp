speed reference ring oscillator
* A fixed deck that times the machine, not the design. Keep it unchanged, so
* that its CPU time compares one run's bench costs with another's.
* 31 minimum-length inverters of the kit at tt, 27 C and 1.2 V, run for 30 ns
* at a fixed 2 ps largest step.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

.subckt stage in out vdd
xn out in 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
cw out 0 2f
.ends stage

vdd vdd 0 {vdd}
x1 n31 n1 vdd stage
x2 n1 n2 vdd stage
x3 n2 n3 vdd stage
x4 n3 n4 vdd stage
x5 n4 n5 vdd stage
x6 n5 n6 vdd stage
x7 n6 n7 vdd stage
x8 n7 n8 vdd stage
x9 n8 n9 vdd stage
x10 n9 n10 vdd stage
x11 n10 n11 vdd stage
x12 n11 n12 vdd stage
x13 n12 n13 vdd stage
x14 n13 n14 vdd stage
x15 n14 n15 vdd stage
x16 n15 n16 vdd stage
x17 n16 n17 vdd stage
x18 n17 n18 vdd stage
x19 n18 n19 vdd stage
x20 n19 n20 vdd stage
x21 n20 n21 vdd stage
x22 n21 n22 vdd stage
x23 n22 n23 vdd stage
x24 n23 n24 vdd stage
x25 n24 n25 vdd stage
x26 n25 n26 vdd stage
x27 n26 n27 vdd stage
x28 n27 n28 vdd stage
x29 n28 n29 vdd stage
x30 n29 n30 vdd stage
x31 n30 n31 vdd stage

* start the ring from one node kicked low
.ic v(n31)=0 v(n1)=1.2

.control
save v(n1)
tran 1p 30n 0 2p uic
meas tran period trig v(n1) val=0.6 rise=3 targ v(n1) val=0.6 rise=4
rusage tranpoints
.endc
.end
