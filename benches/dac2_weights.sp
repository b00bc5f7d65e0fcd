DAC2 bit weights
* DAC2 is held in phase 2 with its top plates on two sources at vcmi. A bit at
* 1 takes its p units to vrefp and its n units to vrefn, a bit at 0 the other
* way round, so an AC signal on vrefp drives a current into the p top plate
* through the p units of the bits at 1 and into the n top plate through the n
* units of the bits at 0. Each bit in turn at 1 against every bit at 0 gives
* that bit's bottom to top capacitance on each side at 1 MHz.

.include cells/dac2.spice

* supply, references and static phase 2
vdd vdd 0 {vdd}
vrefp vrefp 0 dc 1.0 ac 1
vrefn vrefn 0 dc 0.2 ac 0
vcm vcm 0 0.6
vtopp topp 0 0.3
vtopn topn 0 0.3
vphi1d phi1d 0 0
vphi1db phi1db 0 {vdd}
vphi2d phi2d 0 {vdd}

* bits, every bit at 0
vbin0 bin0 0 0
vbin1 bin1 0 0
vbin2 bin2 0 0
vbin3 bin3 0 0

xdac2 vrefp vrefn vcm topp topn bin0 bin1 bin2 bin3 phi1d phi1db phi2d vdd 0 dac2

.csparam vsupply={vdd}

.control
set noaskquit
let omega = 2*pi*1e6
set omega_value = "$&omega"

* every bit at 0
ac lin 1 1e6 1e6
let base = abs(imag(i(vtopp)))/$omega_value
set base_p = "$&base"
let base = abs(imag(i(vtopn)))/$omega_value
set base_n = "$&base"

* bit 0 at 1
alter vbin0 dc = $&vsupply
ac lin 1 1e6 1e6
let cp = abs(imag(i(vtopp)))/$omega_value - $base_p
let cn = $base_n - abs(imag(i(vtopn)))/$omega_value
set cp0 = "$&cp"
set cn0 = "$&cn"
echo "bit 0 cp_f = $&cp"
echo "bit 0 cn_f = $&cn"
alter vbin0 dc = 0

* bit 1 at 1
alter vbin1 dc = $&vsupply
ac lin 1 1e6 1e6
let cp = abs(imag(i(vtopp)))/$omega_value - $base_p
let cn = $base_n - abs(imag(i(vtopn)))/$omega_value
set cp1 = "$&cp"
set cn1 = "$&cn"
echo "bit 1 cp_f = $&cp"
echo "bit 1 cn_f = $&cn"
alter vbin1 dc = 0

* bit 2 at 1
alter vbin2 dc = $&vsupply
ac lin 1 1e6 1e6
let cp = abs(imag(i(vtopp)))/$omega_value - $base_p
let cn = $base_n - abs(imag(i(vtopn)))/$omega_value
set cp2 = "$&cp"
set cn2 = "$&cn"
echo "bit 2 cp_f = $&cp"
echo "bit 2 cn_f = $&cn"
alter vbin2 dc = 0

* bit 3 at 1
alter vbin3 dc = $&vsupply
ac lin 1 1e6 1e6
let cp = abs(imag(i(vtopp)))/$omega_value - $base_p
let cn = $base_n - abs(imag(i(vtopn)))/$omega_value
set cp3 = "$&cp"
set cn3 = "$&cn"
echo "bit 3 cp_f = $&cp"
echo "bit 3 cn_f = $&cn"
alter vbin3 dc = 0

* worst bit against its binary weight of the array's mean unit
let unit_f = ($cp0 + $cn0 + $cp1 + $cn1 + $cp2 + $cn2 + $cp3 + $cn3)/30
let errors = abs(vector(8))
let errors[0] = abs($cp0/unit_f - 1)
let errors[1] = abs($cn0/unit_f - 1)
let errors[2] = abs($cp1/(2*unit_f) - 1)
let errors[3] = abs($cn1/(2*unit_f) - 1)
let errors[4] = abs($cp2/(4*unit_f) - 1)
let errors[5] = abs($cn2/(4*unit_f) - 1)
let errors[6] = abs($cp3/(8*unit_f) - 1)
let errors[7] = abs($cn3/(8*unit_f) - 1)
let weight_error_pct = 100*vecmax(errors)
echo "unit_f = $&unit_f"
echo "weight_error_pct = $&weight_error_pct"

* simulator cost
rusage time totiter traniter tranpoints
.endc
.end
