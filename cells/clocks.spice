* clock phase buffers
* Each bench phase passes a small input inverter, a large driver and a large
* complement driver, so every switch sees sharp edges on both polarities.
.subckt clocks phi1_in phi1d_in phi2_in phi2d_in phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss

* phase 1
xn1a a1 phi1_in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u     $ small input stage, light load on the bench line
xp1a a1 phi1_in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xn1b phi1 a1 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u        $ drives 15 comparator clocks and the top-plate switches
xp1b phi1 a1 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xn1c phi1b phi1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u     $ complement for the CMFB gates
xp1c phi1b phi1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* phase 1 delayed
xn3a a3 phi1d_in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xp3a a3 phi1d_in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xn3b phi1d a3 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u        $ input and reset gates of both arrays, about 200 fF
xp3b phi1d a3 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xn3c phi1db phi1d vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u   $ PMOS halves of the same gates
xp3c phi1db phi1d vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* phase 2
xn2a a2 phi2_in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xp2a a2 phi2_in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xn2b phi2 a2 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u        $ top-plate switches and CMFB gates
xp2b phi2 a2 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xn2c phi2b phi2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp2c phi2b phi2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* phase 2 delayed
xn4a a4 phi2d_in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xp4a a4 phi2d_in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xn4b phi2d a4 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u        $ 36 gating NANDs and the reset gates
xp4b phi2d a4 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xn4c phi2db phi2d vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xp4c phi2db phi2d vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* wiring
cw1 phi1 vss 150f      $ estimated phase line across flash and both integrators
cw1b phi1b vss 60f     $ estimated
cw3 phi1d vss 150f     $ estimated
cw3b phi1db vss 150f   $ estimated
cw2 phi2 vss 100f      $ estimated
cw2b phi2b vss 60f     $ estimated
cw4 phi2d vss 150f     $ estimated
cw4b phi2db vss 150f   $ estimated
.ends clocks
