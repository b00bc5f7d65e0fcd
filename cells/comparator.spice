* flash comparator
.subckt comparator ip in rp rn phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl q qb vdd vss

* input switches to I2
* Transmission gates, because I2 spans 0.5 to 0.7 V and neither device alone
* conducts across it at 1.08 V and -40 C. They close as phase 2d falls, so the
* outer plates never float. Held open until the phase 1 rise, the plates took
* the tap switches' injection, unequal at the two taps, and the stages'
* transient from it left the trip points 0.4 to 6 mV off at the strobe.
xs1pn ip phi2db op vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ at 1 um the side at 0.51 V was still 1.7 mV off I2 2 ns later at ss_cold
xs1pp ip phi2d op vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs1nn in phi2db on vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs1np in phi2d on vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input switches to the taps
xs2pn rp phi2d op vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ at 0.5 um a 175 mV move of the plate was not settled within phase 2 at ss_cold
xs2pp rp phi2db op vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2nn rn phi2d on vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2np rn phi2db on vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input capacitors
xcip op gp cap_cmim w=5.16u l=5.16u   $ 40 fF, 0.72 of the input reaches the stage over its gate and Miller capacitance
xcin on gn cap_cmim w=5.16u l=5.16u

* input clamps
xazp gp phi2 vcmi vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   $ small, its injection mismatch reaches the trip point
xazn gn phi2 vcmi vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* gain stages
* Two resistor-loaded PMOS stages, since one reaches a gain of only about 5
* (gm/Id times a 0.4 V load drop, less the short devices' output resistance).
* The first runs at its own common mode behind the input capacitors, so its
* pair sits at vcmi with the tail well inside the 1.08 V supply, and its
* outputs at 0.26 V bias the second pair. The second stage's offset and the
* first's, amplified, are stored on the coupling capacitors.
xpt ptail vbp vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 10 uA from the flash bias, 1:1 with its diode
xpa d1p gp ptail vdd sg13_lv_pmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ 1 um2 keeps the offset that the second stage sees near 10 mV
xpb d1n gn ptail vdd sg13_lv_pmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xr1p d1p vss vss rppd w=0.5u l=100u   $ 52 kOhm, gain about 3.5 with room for the second stage's tail
xr1n d1n vss vss rppd w=0.5u l=100u
xqt qtail vbp vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 10 uA
xqa dp d1p qtail vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ small gate, the first stage's pole stays near 0.5 ns
xqb dn d1n qtail vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xr2p dp vss vss rppd w=0.5u l=150u   $ 78 kOhm, 0.38 V common mode
xr2n dn vss vss rppd w=0.5u l=150u

* coupling capacitors
xccp dp lp cap_cmim w=4.5u l=4.5u   $ 30 fF against about 6 fF of latch gate
xccn dn ln cap_cmim w=4.5u l=4.5u

* output clamps
* They open with the input clamps on the phase 2 fall, so the stages' offset
* is stored with their input still held. Transmission gates, since a PMOS
* alone at vbl (0.43 V at ss_cold) did not clear the latch inputs, and a
* comparator held low for 28 clocks then tripped 20 mV early.
xozpp lp phi2b vbl vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xozpn lp phi2 vbl vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoznp ln phi2b vbl vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoznn ln phi2 vbl vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch
* The latch offset is divided by the stages' gain of 9 to 14 at the strobe.
* The stages do not invert overall, so lp drives the qa side.
xm0 tail strobeb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm1 xb ln tail vdd sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ about 8 fF of gate behind the 30 fF coupling capacitor
xm2 xa lp tail vdd sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm5 la lb xa vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ shorter latch devices took 0.5 ns off the decision but stopped whole-circuit runs on their time step
xm6 lb la xb vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm7 la lb vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm8 lb la vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset
xm9 la strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm10 lb strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm11 xa strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm12 xb strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR latch, q side
xm13 q la vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ sets q as soon as la passes the NMOS threshold
xm14 q qb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm15 q qb sq vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm16 sq la vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* SR latch, qb side
xm17 qb lb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm18 qb q vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm19 qb q sqb vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm20 sqb lb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wiring
cw_dp dp vss 2f   $ estimated
cw_dn dn vss 2f
cw_op op vss 1f
cw_on on vss 1f
.ends comparator
