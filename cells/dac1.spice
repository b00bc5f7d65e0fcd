* first integrator input and feedback DAC
* Eight 62.5 fF three-level elements per side sample the input on phase 1 and
* take vrefp, vrefn or vcm on phase 2, as the allocation logic selects. A half
* element per side never samples the input and always gives +1 on phase 2.
* The reference and zero gates take the controls gated by phase 2d from
* dac1_drive, active low (pb, nb, zb) and active high (ph, nh, zh).
.subckt dac1 inp inn vrefp vrefn vcm vcmi vgp vgn
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 zb0 zb1 zb2 zb3 zb4 zb5 zb6 zb7
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 nh0 nh1 nh2 nh3 nh4 nh5 nh6 nh7 zh0 zh1 zh2 zh3 zh4 zh5 zh6 zh7
+ phi1 phi1d phi1db phi2 phi2d phi2db vdd vss

* elements
xe0 inp inn vrefp vrefn vcm topp topn pb0 nb0 zb0 ph0 nh0 zh0 phi1d phi1db vdd vss dac1_element
xe1 inp inn vrefp vrefn vcm topp topn pb1 nb1 zb1 ph1 nh1 zh1 phi1d phi1db vdd vss dac1_element
xe2 inp inn vrefp vrefn vcm topp topn pb2 nb2 zb2 ph2 nh2 zh2 phi1d phi1db vdd vss dac1_element
xe3 inp inn vrefp vrefn vcm topp topn pb3 nb3 zb3 ph3 nh3 zh3 phi1d phi1db vdd vss dac1_element
xe4 inp inn vrefp vrefn vcm topp topn pb4 nb4 zb4 ph4 nh4 zh4 phi1d phi1db vdd vss dac1_element
xe5 inp inn vrefp vrefn vcm topp topn pb5 nb5 zb5 ph5 nh5 zh5 phi1d phi1db vdd vss dac1_element
xe6 inp inn vrefp vrefn vcm topp topn pb6 nb6 zb6 ph6 nh6 zh6 phi1d phi1db vdd vss dac1_element
xe7 inp inn vrefp vrefn vcm topp topn pb7 nb7 zb7 ph7 nh7 zh7 phi1d phi1db vdd vss dac1_element

* half element
xchp topp bhp cap_cmim w=4.51u l=4.51u   $ 31.25 fF, half of a unit for the +0.05 V level shift
xchn topn bhn cap_cmim w=4.51u l=4.51u   $ matched to xchp
xhrnp bhp phi1d vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u     $ reset gate, half the unit load
xhrpp bhp phi1db vcm vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ PMOS half of the reset gate
xhrnn bhn phi1d vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u     $ second side
xhrpn bhn phi1db vcm vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ second side
xhsp bhp phi2db vrefp vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u   $ PMOS to vrefp, half the unit switch
xhsn bhn phi2d vrefn vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u    $ NMOS to vrefn, half the unit switch

* top plate to vcmi on phase 1
xtcp topp phi1 vcmi vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u   $ NMOS at 0.3 V, under 1 kOhm for 0.53 pF
xtcn topn phi1 vcmi vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u   $ matched to xtcp

* top plate to virtual ground on phase 2
xtgp topp phi2 vgp vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u    $ 0.3 ns with 0.53 pF, small for low injection
xtgn topn phi2 vgn vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u    $ matched to xtgp
.ends dac1

* one element: input gates and reference gates of both sides
.subckt dac1_element inp inn vrefp vrefn vcm topp topn pb nb zb ph nh zh phi1d phi1db vdd vss

* unit capacitors
xcp topp bp cap_cmim w=6.40u l=6.40u   $ 62.5 fF, an eighth of the 0.5 pF sampling capacitor
xcn topn bn cap_cmim w=6.40u l=6.40u   $ matched to xcp

* input gates on phase 1 delayed
xinp bp phi1d inp vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ 40 kOhm worst at 0.6 V and ss_cold, 2.5 ns with 62.5 fF
xipp bp phi1db inp vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ PMOS half, equal width for a flat on-resistance
xinn bn phi1d inn vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ second side
xipn bn phi1db inn vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ second side

* reference gates: +1 takes the p side to vrefp and the n side to vrefn
xrpp bp pb vrefp vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ PMOS at 1.0 V, about 2 kOhm, 0.1 ns with 62.5 fF
xrpn bp nh vrefn vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u   $ NMOS at 0.2 V, about 2 kOhm
xrnp bn nb vrefp vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ matched to xrpp
xrnn bn ph vrefn vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u   $ matched to xrpn

* zero gates to vcm
xzpn bp zh vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ 40 kOhm worst at 0.6 V, 2.5 ns with 62.5 fF
xzpp bp zb vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ PMOS half, equal width
xznn bn zh vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ second side
xznp bn zb vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u    $ second side
.ends dac1_element
