* switched-capacitor common-mode feedback
* Sense capacitors sit across the outputs to the control node. The refresh
* capacitors are charged to vcm - vbcm in phase 1 and laid across the sense
* capacitors in phase 2, so both plates of each refresh capacitor are switched.
.subckt cmfb outp outn cmfb vcm vbcm phi1 phi1b phi2 phi2b vdd vss

* sense capacitors
xcsp outp cmfb cap_cmim w=5.72u l=5.72u   $ 50 fF; the controlled-sink gates add 70 fF (OTA2) or 560 fF (OTA1), which divides the loop gain but not the settled common mode
xcsn outn cmfb cap_cmim w=5.72u l=5.72u   $ 50 fF, matched to xcsp

* refresh capacitors
* A refresh capacitor equal to its sense capacitor would halve the common-mode
* error each clock by charge sharing alone. The integrators converge more
* slowly. In the int1_settle deck at ss_cold (extracted DAC1), run from time
* zero, the error of I1 fell to 0.68 to 0.70 of itself a clock over clocks 8
* to 16, and that of I2 to about 0.7.
xcrp rp_top rp_bot cap_cmim w=5.72u l=5.72u   $ 50 fF, equal to the sense cap
xcrn rn_top rn_bot cap_cmim w=5.72u l=5.72u   $ 50 fF, matched to xcrp

* phase 1: refresh caps to vcm and vbcm
xn1p rp_top phi1 vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u       $ vcm gate pair, 2 um keeps 40 kOhm worst case at 0.6 V
xp1p rp_top phi1b vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u      $ PMOS half of the vcm gate
xn1n rn_top phi1 vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u       $ vcm gate pair, second side
xp1n rn_top phi1b vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u      $ PMOS half, second side
xb1p rp_bot phi1 vbcm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ vbcm sits near 0.45 V, small NMOS limits injection
xb1n rn_bot phi1 vbcm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ second side

* phase 2: refresh caps across the sense caps
xn2p rp_top phi2 outp vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u      $ output gate, outputs swing around 0.6 V
xp2p rp_top phi2b outp vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u     $ PMOS half of the output gate
xn2n rn_top phi2 outn vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u      $ output gate, second side
xp2n rn_top phi2b outn vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u     $ PMOS half, second side
xb2p rp_bot phi2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ control node near vbcm, small NMOS limits injection
xb2n rn_bot phi2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ second side

* wiring
cw_cmfb cmfb vss 5f    $ estimated wire to the sink gates
cw_rp rp_top vss 2f    $ estimated local wire
cw_rn rn_top vss 2f    $ estimated local wire
.ends cmfb
