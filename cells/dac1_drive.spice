* first integrator DAC control gating
* Each element's p, n and z codes are gated by phase 2 delayed, so that the
* reference and zero gates of dac1 open only in phase 2, and are copied
* active high for the gates that need both senses.
.subckt dac1_drive p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 z0 z1 z2 z3 z4 z5 z6 z7 phi2d
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 zb0 zb1 zb2 zb3 zb4 zb5 zb6 zb7
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 nh0 nh1 nh2 nh3 nh4 nh5 nh6 nh7 zh0 zh1 zh2 zh3 zh4 zh5 zh6 zh7
+ vdd vss

* one gating group per element
xg0 p0 n0 z0 phi2d pb0 nb0 zb0 ph0 nh0 zh0 vdd vss dac1_gate
xg1 p1 n1 z1 phi2d pb1 nb1 zb1 ph1 nh1 zh1 vdd vss dac1_gate
xg2 p2 n2 z2 phi2d pb2 nb2 zb2 ph2 nh2 zh2 vdd vss dac1_gate
xg3 p3 n3 z3 phi2d pb3 nb3 zb3 ph3 nh3 zh3 vdd vss dac1_gate
xg4 p4 n4 z4 phi2d pb4 nb4 zb4 ph4 nh4 zh4 vdd vss dac1_gate
xg5 p5 n5 z5 phi2d pb5 nb5 zb5 ph5 nh5 zh5 vdd vss dac1_gate
xg6 p6 n6 z6 phi2d pb6 nb6 zb6 ph6 nh6 zh6 vdd vss dac1_gate
xg7 p7 n7 z7 phi2d pb7 nb7 zb7 ph7 nh7 zh7 vdd vss dac1_gate
.ends dac1_drive

* one element: NAND with phase 2 delayed, then an inverter, for p, n and z
.subckt dac1_gate p n z phi2d pb nb zb ph nh zh vdd vss

* gate the codes with phase 2 delayed
xgp1 pb p gp vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u        $ stacked NAND pair, twice minimum
xgp2 gp phi2d vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ stacked NAND pair, twice minimum
xgp3 pb p vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u        $ parallel pull-up
xgp4 pb phi2d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ parallel pull-up
xgn1 nb n gn vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u        $ stacked NAND pair, twice minimum
xgn2 gn phi2d vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ stacked NAND pair, twice minimum
xgn3 nb n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u        $ parallel pull-up
xgn4 nb phi2d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ parallel pull-up
xgz1 zb z gz vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u        $ stacked NAND pair, twice minimum
xgz2 gz phi2d vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ stacked NAND pair, twice minimum
xgz3 zb z vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u        $ parallel pull-up
xgz4 zb phi2d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ parallel pull-up

* active-high copies
xhp1 ph pb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u   $ minimum, one switch gate
xhp2 ph pb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u       $ twice the NMOS for balanced edges
xhn1 nh nb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u   $ minimum, one switch gate
xhn2 nh nb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u       $ twice the NMOS for balanced edges
xhz1 zh zb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u   $ minimum, two TG gates
xhz2 zh zb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u       $ twice the NMOS for balanced edges

* wiring
cw_p p vss 20f    $ estimated control route from the logic
cw_n n vss 20f
cw_z z vss 20f
.ends dac1_gate
