DAC1 element capacitances
* DAC1 is held in phase 2 with its top plates on two sources at vcmi. One
* element at a time takes +1, the others zero, and an AC signal on vrefp (then
* vrefn) drives a current into the top plate of the side that the element's
* unit connects to that reference. The current gives that unit's bottom to
* top capacitance, fringe and extracted wiring included, at 1 MHz.

* supply and static phase 2
vdd vdd 0 {vdd}
vrefp vrefp 0 dc 1.0 ac 0
vrefn vrefn 0 dc 0.2 ac 0
vcm vcm 0 0.6
vcmi vcmi 0 0.3
vinp inp 0 0.6
vinn inn 0 0.6
vgp vgp 0 0.3
vgn vgn 0 0.3
vphi1 phi1 0 0
vphi1d phi1d 0 0
vphi1db phi1db 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2d phi2d 0 {vdd}
vphi2db phi2db 0 0

* element controls, every element at zero
vpb0 pb0 0 {vdd}
vpb1 pb1 0 {vdd}
vpb2 pb2 0 {vdd}
vpb3 pb3 0 {vdd}
vpb4 pb4 0 {vdd}
vpb5 pb5 0 {vdd}
vpb6 pb6 0 {vdd}
vpb7 pb7 0 {vdd}
vph0 ph0 0 0
vph1 ph1 0 0
vph2 ph2 0 0
vph3 ph3 0 0
vph4 ph4 0 0
vph5 ph5 0 0
vph6 ph6 0 0
vph7 ph7 0 0
vnb0 nb0 0 {vdd}
vnb1 nb1 0 {vdd}
vnb2 nb2 0 {vdd}
vnb3 nb3 0 {vdd}
vnb4 nb4 0 {vdd}
vnb5 nb5 0 {vdd}
vnb6 nb6 0 {vdd}
vnb7 nb7 0 {vdd}
vnh0 nh0 0 0
vnh1 nh1 0 0
vnh2 nh2 0 0
vnh3 nh3 0 0
vnh4 nh4 0 0
vnh5 nh5 0 0
vnh6 nh6 0 0
vnh7 nh7 0 0
vzb0 zb0 0 0
vzb1 zb1 0 0
vzb2 zb2 0 0
vzb3 zb3 0 0
vzb4 zb4 0 0
vzb5 zb5 0 0
vzb6 zb6 0 0
vzb7 zb7 0 0
vzh0 zh0 0 {vdd}
vzh1 zh1 0 {vdd}
vzh2 zh2 0 {vdd}
vzh3 zh3 0 {vdd}
vzh4 zh4 0 {vdd}
vzh5 zh5 0 {vdd}
vzh6 zh6 0 {vdd}
vzh7 zh7 0 {vdd}

xdac1 inp inn vrefp vrefn vcm vcmi vgp vgn
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 zb0 zb1 zb2 zb3 zb4 zb5 zb6 zb7
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 nh0 nh1 nh2 nh3 nh4 nh5 nh6 nh7 zh0 zh1 zh2 zh3 zh4 zh5 zh6 zh7
+ phi1 phi1d phi1db phi2 phi2d phi2db vdd 0 dac1

.csparam vsupply={vdd}

.control
set noaskquit
let omega = 2*pi*1e6
set omega_value = "$&omega"

* every element at zero
alter vrefp acmag = 1
alter vrefn acmag = 0
ac lin 1 1e6 1e6
let cp = abs(imag(i(vgp)))/$omega_value
echo "baseline cp_f = $&cp"
alter vrefp acmag = 0
alter vrefn acmag = 1
ac lin 1 1e6 1e6
let cn = abs(imag(i(vgn)))/$omega_value
echo "baseline cn_f = $&cn"

* element 0 at +1
alter vpb0 dc = 0
alter vzb0 dc = $&vsupply
alter vph0 dc = $&vsupply
alter vzh0 dc = 0
alter vrefp acmag = 1
alter vrefn acmag = 0
ac lin 1 1e6 1e6
let cp = abs(imag(i(vgp)))/$omega_value
echo "element 0 cp_f = $&cp"
alter vrefp acmag = 0
alter vrefn acmag = 1
ac lin 1 1e6 1e6
let cn = abs(imag(i(vgn)))/$omega_value
echo "element 0 cn_f = $&cn"
alter vpb0 dc = $&vsupply
alter vzb0 dc = 0
alter vph0 dc = 0
alter vzh0 dc = $&vsupply

* element 1 at +1
alter vpb1 dc = 0
alter vzb1 dc = $&vsupply
alter vph1 dc = $&vsupply
alter vzh1 dc = 0
alter vrefp acmag = 1
alter vrefn acmag = 0
ac lin 1 1e6 1e6
let cp = abs(imag(i(vgp)))/$omega_value
echo "element 1 cp_f = $&cp"
alter vrefp acmag = 0
alter vrefn acmag = 1
ac lin 1 1e6 1e6
let cn = abs(imag(i(vgn)))/$omega_value
echo "element 1 cn_f = $&cn"
alter vpb1 dc = $&vsupply
alter vzb1 dc = 0
alter vph1 dc = 0
alter vzh1 dc = $&vsupply

* element 2 at +1
alter vpb2 dc = 0
alter vzb2 dc = $&vsupply
alter vph2 dc = $&vsupply
alter vzh2 dc = 0
alter vrefp acmag = 1
alter vrefn acmag = 0
ac lin 1 1e6 1e6
let cp = abs(imag(i(vgp)))/$omega_value
echo "element 2 cp_f = $&cp"
alter vrefp acmag = 0
alter vrefn acmag = 1
ac lin 1 1e6 1e6
let cn = abs(imag(i(vgn)))/$omega_value
echo "element 2 cn_f = $&cn"
alter vpb2 dc = $&vsupply
alter vzb2 dc = 0
alter vph2 dc = 0
alter vzh2 dc = $&vsupply

* element 3 at +1
alter vpb3 dc = 0
alter vzb3 dc = $&vsupply
alter vph3 dc = $&vsupply
alter vzh3 dc = 0
alter vrefp acmag = 1
alter vrefn acmag = 0
ac lin 1 1e6 1e6
let cp = abs(imag(i(vgp)))/$omega_value
echo "element 3 cp_f = $&cp"
alter vrefp acmag = 0
alter vrefn acmag = 1
ac lin 1 1e6 1e6
let cn = abs(imag(i(vgn)))/$omega_value
echo "element 3 cn_f = $&cn"
alter vpb3 dc = $&vsupply
alter vzb3 dc = 0
alter vph3 dc = 0
alter vzh3 dc = $&vsupply

* element 4 at +1
alter vpb4 dc = 0
alter vzb4 dc = $&vsupply
alter vph4 dc = $&vsupply
alter vzh4 dc = 0
alter vrefp acmag = 1
alter vrefn acmag = 0
ac lin 1 1e6 1e6
let cp = abs(imag(i(vgp)))/$omega_value
echo "element 4 cp_f = $&cp"
alter vrefp acmag = 0
alter vrefn acmag = 1
ac lin 1 1e6 1e6
let cn = abs(imag(i(vgn)))/$omega_value
echo "element 4 cn_f = $&cn"
alter vpb4 dc = $&vsupply
alter vzb4 dc = 0
alter vph4 dc = 0
alter vzh4 dc = $&vsupply

* element 5 at +1
alter vpb5 dc = 0
alter vzb5 dc = $&vsupply
alter vph5 dc = $&vsupply
alter vzh5 dc = 0
alter vrefp acmag = 1
alter vrefn acmag = 0
ac lin 1 1e6 1e6
let cp = abs(imag(i(vgp)))/$omega_value
echo "element 5 cp_f = $&cp"
alter vrefp acmag = 0
alter vrefn acmag = 1
ac lin 1 1e6 1e6
let cn = abs(imag(i(vgn)))/$omega_value
echo "element 5 cn_f = $&cn"
alter vpb5 dc = $&vsupply
alter vzb5 dc = 0
alter vph5 dc = 0
alter vzh5 dc = $&vsupply

* element 6 at +1
alter vpb6 dc = 0
alter vzb6 dc = $&vsupply
alter vph6 dc = $&vsupply
alter vzh6 dc = 0
alter vrefp acmag = 1
alter vrefn acmag = 0
ac lin 1 1e6 1e6
let cp = abs(imag(i(vgp)))/$omega_value
echo "element 6 cp_f = $&cp"
alter vrefp acmag = 0
alter vrefn acmag = 1
ac lin 1 1e6 1e6
let cn = abs(imag(i(vgn)))/$omega_value
echo "element 6 cn_f = $&cn"
alter vpb6 dc = $&vsupply
alter vzb6 dc = 0
alter vph6 dc = 0
alter vzh6 dc = $&vsupply

* element 7 at +1
alter vpb7 dc = 0
alter vzb7 dc = $&vsupply
alter vph7 dc = $&vsupply
alter vzh7 dc = 0
alter vrefp acmag = 1
alter vrefn acmag = 0
ac lin 1 1e6 1e6
let cp = abs(imag(i(vgp)))/$omega_value
echo "element 7 cp_f = $&cp"
alter vrefp acmag = 0
alter vrefn acmag = 1
ac lin 1 1e6 1e6
let cn = abs(imag(i(vgn)))/$omega_value
echo "element 7 cn_f = $&cn"
alter vpb7 dc = $&vsupply
alter vzb7 dc = 0
alter vph7 dc = 0
alter vzh7 dc = $&vsupply


* simulator cost
rusage time totiter traniter tranpoints
.endc
