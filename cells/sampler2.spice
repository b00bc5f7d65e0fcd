* second integrator input sampler
* Ca2 samples I1 on phase 1 and is reset to vcm on phase 2. Its top-plate
* nodes topp and topn are shared with DAC2, so that DAC2's top plates also see
* vcmi in phase 1 and the virtual ground only in phase 2.
.subckt sampler2 i1p i1n vcm vcmi topp topn vgp vgn phi1 phi1d phi1db phi2 phi2d phi2db vdd vss

* sampling capacitors
xcap topp botp cap_cmim w=40.77u l=40.77u   $ Ca2 = 2.5 pF, a2 = 1.25 with CI2 = 2 pF
xcan topn botn cap_cmim w=40.77u l=40.77u   $ matched to xcap

* bottom plate to I1 on phase 1 delayed
* The gates' channel and overlap charge reaches the OTA1 outputs through Ca2
* at the phase 1d rise, so they are no wider than settling needs. At ss_cold a
* gate peaks at 5.3 kOhm near 0.57 V, which gives Ca2 4.6 time constants in
* 60 ns and leaves about 1 % of a step that ends there unsettled (0.32 mV at
* most, at 0.565 V, since the step from vcm is small there). This is accepted
* because the loop filter block run contains this sampler, so the fitted
* interstage gain takes up the unsettled part, and what stays level-dependent
* enters at the second integrator's input, where the loop shapes it.
xnip botp phi1d i1p vss sg13_lv_nmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u    $ 5.3 kOhm at 0.57 V and 3.8 kOhm at 0.6 V at ss_cold, twice the width for twice Ca2
xpip botp phi1db i1p vdd sg13_lv_pmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u   $ PMOS half of the gate
xnin botn phi1d i1n vss sg13_lv_nmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u    $ second side
xpin botn phi1db i1n vdd sg13_lv_pmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u

* bottom plate to vcm on phase 2 delayed
xnrp botp phi2d vcm vss sg13_lv_nmos w=24u l=0.13u ad=7.2p as=7.2p pd=48.6u ps=48.6u     $ wider than the input gate because it sits in the charge-transfer path, 2.4 kOhm at 0.6 V and ss_cold
xprp botp phi2db vcm vdd sg13_lv_pmos w=24u l=0.13u ad=7.2p as=7.2p pd=48.6u ps=48.6u
xnrn botn phi2d vcm vss sg13_lv_nmos w=24u l=0.13u ad=7.2p as=7.2p pd=48.6u ps=48.6u
xprn botn phi2db vcm vdd sg13_lv_pmos w=24u l=0.13u ad=7.2p as=7.2p pd=48.6u ps=48.6u

* top plate to vcmi on phase 1
xtcp topp phi1 vcmi vss sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u    $ NMOS at 0.3 V, under 0.5 kOhm at every corner for twice Ca2
xtcn topn phi1 vcmi vss sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* top plate to virtual ground on phase 2
* The top-plate gates stay at 2 um, although Ca2 and DAC2 doubled, because their
* turn-on charge kicks the OTA2 input common mode. At 4 um the start-up error of
* I2 in clock 40 read 27.7 mV at ff_cold, at 3 um 25.1 mV and at 2 um 22.1 mV.
xtgp topp phi2 vgp vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u     $ 1.4 kOhm worst at 0.3 V, 4.8 ns with 3.4 pF
xtgn topn phi2 vgn vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* wiring
cw_topp topp vss 43f   $ estimated top-plate route to DAC2, 1.4 times as long
cw_topn topn vss 43f   $ estimated
cw_botp botp vss 14f   $ estimated
cw_botn botn vss 14f   $ estimated
.ends sampler2
