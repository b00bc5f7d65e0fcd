* first integrator
.subckt integrator1 inp inn vrefp vrefn vcm vcmi i1p i1n
+ p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 z0 z1 z2 z3 z4 z5 z6 z7
+ chop ib phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss

* input and feedback DAC
xdac1_drive p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 z0 z1 z2 z3 z4 z5 z6 z7 phi2d
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 zb0 zb1 zb2 zb3 zb4 zb5 zb6 zb7
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 nh0 nh1 nh2 nh3 nh4 nh5 nh6 nh7 zh0 zh1 zh2 zh3 zh4 zh5 zh6 zh7
+ vdd vss dac1_drive
xdac1 inp inn vrefp vrefn vcm vcmi vgp vgn
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 zb0 zb1 zb2 zb3 zb4 zb5 zb6 zb7
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 nh0 nh1 nh2 nh3 nh4 nh5 nh6 nh7 zh0 zh1 zh2 zh3 zh4 zh5 zh6 zh7
+ phi1 phi1d phi1db phi2 phi2d phi2db vdd vss dac1

* chopped amplifier
* In the straight state the p-side virtual ground feeds the inverting input.
* The chopper takes chop in the gap after phase 2.
xchop vgp vgn ainp ainn aoutp aoutn i1p i1n chop phi1 phi2 phi2d vdd vss chopper
xota ainp ainn aoutp aoutn cmfb vbcm ib vdd vss ota1
xcop i1p vss cap_cmim w=28.81u l=28.81u   $ 1.25 pF output load, lowers the sampled white noise of OTA1
xcon i1n vss cap_cmim w=28.81u l=28.81u   $ matches xcop
xcmfb i1p i1n cmfb vcm vbcm phi1 phi1b phi2 phi2b vdd vss cmfb

* integrating capacitors, top plate on the virtual ground
xcip vgp i1p cap_cmim w=40.77u l=40.77u   $ CI1 = 2.5 pF, a1 = 0.2 with 0.5 pF
xcin vgn i1n cap_cmim w=40.77u l=40.77u

* wiring
cw_vgp vgp vss 20f    $ estimated virtual-ground route
cw_vgn vgn vss 20f
cw_i1p i1p vss 50f    $ estimated route to Ca2 and the CMFB
cw_i1n i1n vss 50f
cw_ainp ainp vss 5f   $ quads placed beside the input pair
cw_ainn ainn vss 5f
cw_aoutp aoutp vss 5f
cw_aoutn aoutn vss 5f
.ends integrator1
