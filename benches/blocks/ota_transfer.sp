OTA open-loop transfer
* Each OTA runs open loop from its bias branch, inputs at vcmi, with its
* switched-capacitor CMFB frozen in phase 1 and the control held through
* 1 MOhm at the level that centres the output common mode. Through 1 GOhm
* the 1 pA current tolerance let the control sit 0.9 mV off in the DC sweep
* at ss_hot, which took the open-loop output common mode to 0.86 V, so the
* sweep read a gain of 189 at zero output where the operating point's AC gain
* was 3914. The driver takes
* the gain at each output level and the clipping range from the DC sweep.
* OTA1 sits between its choppers held straight, so that its offset is read
* through the switches of the integrator.

vdd vdd 0 {vdd}
vcm vcm 0 0.6
vbias_sup vbias_s 0 {vdd}
ibias_src vbias_s ibias 10u
rbias vbias_s ibias 10Meg
xbias ibias ib1 ib2 vdd 0 bias

* OTA1
vin1 d1 0 0
ein1p inp1 vcmi1 d1 0 0.5
ein1n inn1 vcmi1 d1 0 -0.5
vcmi1 vcmi1 0 0.3
xchop1 inn1 inp1 a1p a1n ao1p ao1n o1p o1n 0 0 0 vdd vdd 0 chopper
xota1 a1p a1n ao1p ao1n cmfb1 vbcm1 ib1 vdd 0 ota1
xcmfb1 o1p o1n cmfb1 vcm vbcm1 vdd 0 0 vdd vdd 0 cmfb
vcf1 hold1 0 dc 0.4
rcf1 hold1 cmfb1 1meg

* OTA2
vin2 d2 0 0
ein2p inp2 vcmi2 d2 0 0.5
ein2n inn2 vcmi2 d2 0 -0.5
vcmi2 vcmi2 0 0.3
xota2 inp2 inn2 o2p o2n cmfb2 vbcm2 ib2 vdd 0 ota
xcmfb2 o2p o2n cmfb2 vcm vbcm2 vdd 0 0 vdd vdd 0 cmfb
vcf2 hold2 0 dc 0.4
rcf2 hold2 cmfb2 1meg

.control
set noaskquit

* centre both output common modes by bisection on the held controls
set lo1 = 0.05
set hi1 = 1.0
set lo2 = 0.05
set hi2 = 1.0
repeat 24
  let mid = ($lo1 + $hi1)/2
  set mid1 = "$&mid"
  let mid = ($lo2 + $hi2)/2
  set mid2 = "$&mid"
  alter vcf1 dc = $mid1
  alter vcf2 dc = $mid2
  op
  if (v(o1p) + v(o1n))/2 > 0.6
    set lo1 = $mid1
  else
    set hi1 = $mid1
  end
  if (v(o2p) + v(o2n))/2 > 0.6
    set lo2 = $mid2
  else
    set hi2 = $mid2
  end
end

* find the input offsets by bisection on the output difference
set alo1 = -0.01
set ahi1 = 0.01
set alo2 = -0.01
set ahi2 = 0.01
repeat 30
  let mid = ($alo1 + $ahi1)/2
  set amid1 = "$&mid"
  let mid = ($alo2 + $ahi2)/2
  set amid2 = "$&mid"
  alter vin1 dc = $amid1
  alter vin2 dc = $amid2
  op
  if v(o1p) - v(o1n) > 0
    set ahi1 = $amid1
  else
    set alo1 = $amid1
  end
  if v(o2p) - v(o2n) > 0
    set ahi2 = $amid2
  else
    set alo2 = $amid2
  end
end
echo "offset1_v = $amid1"
echo "offset2_v = $amid2"

* take the capacitance of one OTA1 input at 1 MHz, differential drive at the offset
alter vin1 ac = 1
ac lin 1 1e6 1e6
let ota1_input_f = abs(imag(i(ein1p)))/(2*pi*1e6*0.5)
print ota1_input_f
alter vin1 ac = 0

* sweep each input 2 mV either side of its offset
let start = $amid1 - 2e-3
let stop = $amid1 + 2e-3
dc vin1 $&start $&stop 2e-6
let out1 = v(o1p) - v(o1n)
wrdata ota1_transfer.txt out1
let start = $amid2 - 2e-3
let stop = $amid2 + 2e-3
dc vin2 $&start $&stop 2e-6
let out2 = v(o2p) - v(o2n)
wrdata ota2_transfer.txt out2
.endc
