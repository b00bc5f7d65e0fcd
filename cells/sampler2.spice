* second integrator input sampler
* Ca2 samples I1 on phase 1 and is reset to vcm on phase 2. Its top-plate
* nodes topp and topn are shared with DAC2, so that DAC2's top plates also see
* vcmi in phase 1 and the virtual ground only in phase 2.
.subckt sampler2 i1p i1n vcm vcmi topp topn vgp vgn phi1 phi1d phi1db phi2 phi2d phi2db vdd vss

* sampling capacitors
xcap topp botp cap_cmim w=28.81u l=28.81u   $ Ca2 = 1.25 pF, a2 = 1.25 with CI2 = 1 pF
xcan topn botn cap_cmim w=28.81u l=28.81u   $ matched to xcap

* bottom plate to I1 on phase 1 delayed
* The gates' channel and overlap charge reaches the OTA1 outputs through Ca2
* at the phase 1d rise, so they are no wider than settling needs. At ss_cold a
* gate peaks at 10.5 kOhm near 0.57 V, which gives Ca2 4.6 time constants in
* 60 ns and leaves about 1 % of a step that ends there unsettled (0.32 mV at
* most, at 0.565 V, since the step from vcm is small there). This is accepted
* because the loop filter block run contains this sampler, so the fitted
* interstage gain takes up the unsettled part, and what stays level-dependent
* enters at the second integrator's input, where the loop shapes it.
xnip botp phi1d i1p vss sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u      $ 10.5 kOhm at 0.57 V and 7.65 kOhm at 0.6 V at ss_cold
xpip botp phi1db i1p vdd sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u     $ PMOS half of the gate
xnin botn phi1d i1n vss sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u      $ second side
xpin botn phi1db i1n vdd sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* bottom plate to vcm on phase 2 delayed
xnrp botp phi2d vcm vss sg13_lv_nmos w=12u l=0.13u ad=3.6p as=3.6p pd=24.6u ps=24.6u     $ wider than the input gate because it sits in the charge-transfer path, 4.8 kOhm at 0.6 V and ss_cold
xprp botp phi2db vcm vdd sg13_lv_pmos w=12u l=0.13u ad=3.6p as=3.6p pd=24.6u ps=24.6u
xnrn botn phi2d vcm vss sg13_lv_nmos w=12u l=0.13u ad=3.6p as=3.6p pd=24.6u ps=24.6u
xprn botn phi2db vcm vdd sg13_lv_pmos w=12u l=0.13u ad=3.6p as=3.6p pd=24.6u ps=24.6u

* top plate to vcmi on phase 1
xtcp topp phi1 vcmi vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u    $ NMOS at 0.3 V, under 1 kOhm at every corner
xtcn topn phi1 vcmi vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* top plate to virtual ground on phase 2
xtgp topp phi2 vgp vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u     $ 1.4 kOhm worst at 0.3 V, 2.4 ns with 1.7 pF; its turn-on charge kicks the OTA2 input common mode
xtgn topn phi2 vgn vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* wiring
cw_topp topp vss 30f   $ estimated top-plate route to DAC2
cw_topn topn vss 30f   $ estimated
cw_botp botp vss 10f   $ estimated
cw_botn botn vss 10f   $ estimated
.ends sampler2
