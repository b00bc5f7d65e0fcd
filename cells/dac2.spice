* second integrator feedback DAC
* Four binary bits of 31.25 fF units per side. Bottom plates are reset to vcm
* on phase 1 and taken to vrefp or vrefn on phase 2, so the array gives
* (2 code - 15) unit charges.
.subckt dac2 vrefp vrefn vcm topp topn bin0 bin1 bin2 bin3 phi1d phi1db phi2d vdd vss

* bit switches
xbit0 vrefp vrefn vcm bp0 bn0 bin0 phi1d phi1db phi2d vdd vss dac2_bit
xbit1 vrefp vrefn vcm bp1 bn1 bin1 phi1d phi1db phi2d vdd vss dac2_bit
xbit2 vrefp vrefn vcm bp2 bn2 bin2 phi1d phi1db phi2d vdd vss dac2_bit
xbit3 vrefp vrefn vcm bp3 bn3 bin3 phi1d phi1db phi2d vdd vss dac2_bit

* unit capacitors, one instance each
xcp0a topp bp0 cap_cmim w=4.51u l=4.51u   $ 31.25 fF unit, b2 = 0.5 against CI2 = 1 pF
xcn0a topn bn0 cap_cmim w=4.51u l=4.51u   $ unit
xcp1a topp bp1 cap_cmim w=4.51u l=4.51u   $ unit
xcp1b topp bp1 cap_cmim w=4.51u l=4.51u   $ unit
xcn1a topn bn1 cap_cmim w=4.51u l=4.51u   $ unit
xcn1b topn bn1 cap_cmim w=4.51u l=4.51u   $ unit
xcp2a topp bp2 cap_cmim w=4.51u l=4.51u   $ unit
xcp2b topp bp2 cap_cmim w=4.51u l=4.51u   $ unit
xcp2c topp bp2 cap_cmim w=4.51u l=4.51u   $ unit
xcp2d topp bp2 cap_cmim w=4.51u l=4.51u   $ unit
xcn2a topn bn2 cap_cmim w=4.51u l=4.51u   $ unit
xcn2b topn bn2 cap_cmim w=4.51u l=4.51u   $ unit
xcn2c topn bn2 cap_cmim w=4.51u l=4.51u   $ unit
xcn2d topn bn2 cap_cmim w=4.51u l=4.51u   $ unit
xcp3a topp bp3 cap_cmim w=4.51u l=4.51u   $ unit
xcp3b topp bp3 cap_cmim w=4.51u l=4.51u   $ unit
xcp3c topp bp3 cap_cmim w=4.51u l=4.51u   $ unit
xcp3d topp bp3 cap_cmim w=4.51u l=4.51u   $ unit
xcp3e topp bp3 cap_cmim w=4.51u l=4.51u   $ unit
xcp3f topp bp3 cap_cmim w=4.51u l=4.51u   $ unit
xcp3g topp bp3 cap_cmim w=4.51u l=4.51u   $ unit
xcp3h topp bp3 cap_cmim w=4.51u l=4.51u   $ unit
xcn3a topn bn3 cap_cmim w=4.51u l=4.51u   $ unit
xcn3b topn bn3 cap_cmim w=4.51u l=4.51u   $ unit
xcn3c topn bn3 cap_cmim w=4.51u l=4.51u   $ unit
xcn3d topn bn3 cap_cmim w=4.51u l=4.51u   $ unit
xcn3e topn bn3 cap_cmim w=4.51u l=4.51u   $ unit
xcn3f topn bn3 cap_cmim w=4.51u l=4.51u   $ unit
xcn3g topn bn3 cap_cmim w=4.51u l=4.51u   $ unit
xcn3h topn bn3 cap_cmim w=4.51u l=4.51u   $ unit

* wiring
cw_bp0 bp0 vss 2f    $ estimated bottom-plate route, grows with the bit
cw_bn0 bn0 vss 2f
cw_bp1 bp1 vss 3f
cw_bn1 bn1 vss 3f
cw_bp2 bp2 vss 5f
cw_bn2 bn2 vss 5f
cw_bp3 bp3 vss 8f
cw_bn3 bn3 vss 8f
cw_topp topp vss 30f   $ estimated top-plate route across the array
cw_topn topn vss 30f
.ends dac2

* one bit: reset gates, phase-2 gating and reference switches of both sides
.subckt dac2_bit vrefp vrefn vcm bp bn bin phi1d phi1db phi2d vdd vss

* reset to vcm on phase 1 delayed
xrnp bp phi1d vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ 40 kOhm worst at 0.6 V, 250 fF MSB settles in 60 ns
xrpp bp phi1db vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ PMOS half of the gate
xrnn bn phi1d vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ second side, same size
xrpn bn phi1db vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ second side, same size

* bit complement
xinvn binb bin vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u   $ minimum, drives two gates
xinvp binb bin vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u       $ twice the NMOS for balanced edges

* gate bin and its complement with phase 2 delayed
xnh1 hb bin nh vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u        $ stacked pair, twice minimum
xnh2 nh phi2d vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u     $ stacked pair, twice minimum
xph1 hb bin vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u       $ parallel pull-up
xph2 hb phi2d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u     $ parallel pull-up
xnl1 lb binb nl vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u       $ stacked pair, twice minimum
xnl2 nl phi2d vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u     $ stacked pair, twice minimum
xpl1 lb binb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u      $ parallel pull-up
xpl2 lb phi2d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u     $ parallel pull-up

* active-high copies for the NMOS switches
xhn h hb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u   $ minimum, one switch gate
xhp h hb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u       $ twice the NMOS
xln l lb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u   $ minimum, one switch gate
xlp l lb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u       $ twice the NMOS

* reference switches: bin = 1 takes the p side to vrefp and the n side to vrefn
xsp_hi bp hb vrefp vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ PMOS at 1.0 V, about 2 kOhm
xsp_lo bp l vrefn vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ NMOS at 0.2 V, about 1 kOhm
xsn_hi bn lb vrefp vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ matched to xsp_hi
xsn_lo bn h vrefn vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ matched to xsp_lo
.ends dac2_bit
