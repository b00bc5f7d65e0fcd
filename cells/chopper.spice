* OTA1 choppers
.subckt chopper vgp vgn ainp ainn aoutp aoutn i1p i1n chop phi1 phi2 phi2d vdd vss

* With the state low the quads pass straight (vgn to ainp, aoutp to i1p), with
* it high they cross. Each enable is a NOR gated by the other's buffered
* output, so one set of switches opens before the other closes.
*
* The state takes chop in the gap after phase 2, through a master latch open
* in phase 2 and a slave latch open from the phase 2 fall to the phase 2d
* fall. Each toggle moves the OTA input capacitance from one virtual ground
* to the other. In that gap the virtual grounds are settled from the
* integration, whereas after the phase 1 rise they still recover from the Ca2
* and top-plate kick, part of which a toggle then leaves on CI1 as an offset.
* The master opens only once the slave has closed and stays closed through
* phase 1, when chop changes. With chop low the master is cleared, and a bench
* that holds phase 2d high and the other two phases low keeps the slave open,
* so a static bench has one operating point with the quads straight.

* chop complement
xnc chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum inverter, chop sees about 10 fF through its 2 kOhm
xpc chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ twice the NMOS width for equal edges

* slave enable, phase 2d high while both phases are low
xnd2 phi2db_local phi2d vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum gates, the phases come from the clock buffers
xpd2 phi2db_local phi2d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnw1 opens phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnw2 opens phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnw3 opens phi2db_local vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpw1 pw1 phi1 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ series stack of three, three times the inverter width
xpw2 pw2 phi2 pw1 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpw3 opens phi2db_local pw2 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xnwb opensb opens vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpwb opensb opens vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* master enable, phase 2 once the slave has closed
xnp2 phi2b_local phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpp2 phi2b_local phi2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnm1 takes phi2b_local vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnm2 takes opens vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpm1 pm phi2b_local vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpm2 takes opens pm vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnmb takesb takes vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpmb takesb takes vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* master latch
xnmi chop takes held vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpmi chop takesb held vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnmo heldb held vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpmo heldb held vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnmf heldf heldb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpmf heldf heldb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnmk heldf takesb held vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ long keeper, so the clear below wins
xpmk heldf takes held vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnmc held chopb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ clear while chop is low, about eight times the keeper's conductance

* slave latch
xnsi heldf opens state vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpsi heldf opensb state vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnso stateb state vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpso stateb state vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnsf statef stateb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpsf statef stateb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnsk statef opensb state vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ long keeper, as in the master
xpsk statef opens state vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* straight enable, held off while the crossed enable is on
xns1 ss statef vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum, the gap comes from the loop through cx and not from these edges
xns2 ss cx vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xps1 ps statef vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ series pair, twice the inverter width
xps2 ss cx ps vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnsb csb ss vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ drives the two output PMOS gates (about 40 fF) and xnsd, a slow edge only widens the gap
xpsb csb ss vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnsd cs csb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ drives the four straight NMOS gates (about 40 fF) and the crossed NOR
xpsd cs csb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* crossed enable, held off while the straight enable is on
xnx1 sx stateb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ mirrors the straight enable
xnx2 sx cs vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpx1 px stateb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpx2 sx cs px vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnxb cxb sx vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpxb cxb sx vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnxd cx cxb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpxd cx cxb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input quad
* The virtual grounds sit near vcmi (0.3 V), so NMOS switches alone pass them.
* Channel charge that these switches leave on the virtual grounds stays on CI1,
* so they are kept no wider than settling needs. One mismatch sample of the
* integrators with every element at zero, chop toggling 10 ns after each
* phase 1 rise and taken in the gap after phase 2, left -0.002 mV (tt) and
* -0.009 mV (ss_hot) input-referred against 0.30 and 0.23 mV unchopped.
xis1 vgn cs ainp vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ 300 Ohm at tt, 615 Ohm at ss_cold, 80 ps with the 125 fF OTA input, minimum length for the least charge per conductance
xis2 vgp cs ainn vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xix1 vgp cx ainp vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xix2 vgn cx ainn vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output quad
* The outputs swing from 0.475 to 0.725 V, so each switch is a full gate. At
* 1.08 V and -40 C both devices are close to cut-off near 0.55 V. The OTA
* drives a current, so the series resistance only adds a pole with the OTA's
* own output capacitance. Charge these switches inject is taken up by the loop.
* The int1_settle step takes one output from 0.605 through that point to
* 0.53 V and settles in 31.0 ns at ss_cold (extracted DAC1, signoff sim
* signoff/dac1.toml int1_settle --corner ss_cold).
xosn1 aoutp cs i1p vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ pair 1.1 kOhm at tt, 8.3 kOhm at 0.6 V and 19.4 kOhm at 0.55 V at ss_cold
xosp1 aoutp csb i1p vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ twice the NMOS width for equal conductance at mid swing
xosn2 aoutn cs i1n vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xosp2 aoutn csb i1n vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xoxn1 aoutp cx i1n vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xoxp1 aoutp cxb i1n vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xoxn2 aoutn cx i1p vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xoxp2 aoutn cxb i1p vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
.ends chopper
