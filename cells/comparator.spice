* flash comparator
.subckt comparator ip in rp rn i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl q qb vdd vss

* input switches to I2
* Transmission gates, because I2 spans 0.5 to 0.7 V and neither device alone
* conducts across it at 1.08 V and -40 C. They stay closed from the phase 2
* rise until the SR latches hold the decision, so the outer plates follow I2
* through phase 2 and OTA2's own settling absorbs their charge.
xs1pn ip i2on op vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ at 2 um the channel charge of the 30 switches moved I2's common mode past the start-up bound
xs1pp ip i2onb op vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs1nn in i2on on vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs1np in i2onb on vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input switches to the taps
xs2pn rp tapon op vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ at 0.5 um a 175 mV move of the plate did not settle within phase 1 at ss_cold
xs2pp rp taponb op vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2nn rn tapon on vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2np rn taponb on vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input capacitors
xcip op gp cap_cmim w=5.16u l=5.16u   $ 40 fF, about 0.7 of the input reaches the stage over its gate and Miller capacitance
xcin on gn cap_cmim w=5.16u l=5.16u

* input clamps
xazp gp azi vcmi vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   $ small, its injection mismatch reaches the trip point
xazn gn azi vcmi vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* gain stages
* Two resistor-loaded PMOS stages, since one reaches a gain of only about 5
* (gm/Id times a 0.4 V load drop, less the short devices' output resistance)
* and did not hold the latch's offset. The first runs at its own common mode
* behind the input capacitors, so its pair sits at vcmi, and its outputs at
* about 0.26 V bias the second pair. The second stage's offset and the
* first's, amplified, are stored on the coupling capacitors.
xpt ptail vbp vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 10 uA, 8 um keeps vdsat near 0.2 V so the tail stays saturated at 1.08 V and 125 C
xpa d1p gp ptail vdd sg13_lv_pmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ 1 um2 keeps the offset that the second stage sees near 10 mV
xpb d1n gn ptail vdd sg13_lv_pmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xr1p d1p vss vss rppd w=0.5u l=100u   $ 52 kOhm, gain about 3.5 with room for the second stage's tail
xr1n d1n vss vss rppd w=0.5u l=100u
xqt qtail vbp vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 10 uA, sized as xpt
xqa dp d1p qtail vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ small gate, the first stage's pole stays near 0.5 ns
xqb dn d1n qtail vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xr2p dp vss vss rppd w=0.5u l=150u   $ 78 kOhm, 0.38 V common mode
xr2n dn vss vss rppd w=0.5u l=150u

* coupling capacitors
xccp dp lp cap_cmim w=4.5u l=4.5u   $ 30 fF against about 6 fF of latch gate
xccn dn ln cap_cmim w=4.5u l=4.5u

* output clamps
* They open at the phase 1 fall, after the input clamps, so the input clamps'
* injection is stored with the stages' offset.
xozp lp azo vbl vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ NMOS alone, vbl leaves 0.65 V of gate drive at 1.08 V
xozn ln azo vbl vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch
* The latch offset is divided by the stages' gain of about 10 to 15 at the
* strobe. The stages do not invert overall, so lp drives the xa side.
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
xm11 xa strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ clears the pair drains so no decision is remembered
xm12 xb strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR latch, q side
* The latch resets at the handover, so the SR latch holds the decision from
* the strobe to the next one. The cell holds 37 devices.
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
