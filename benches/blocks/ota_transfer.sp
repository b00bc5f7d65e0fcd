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

* Newton from zero failed on every operating point of this run at every corner
* and fell back to gmin stepping, so each one starts there.
.option noopiter

* OTA1
vin1 d1 0 0
ein1p inp1 vcmi1 d1 0 0.5
ein1n inn1 vcmi1 d1 0 -0.5
vcmi1 vcmi1 0 0.3
vchop1 vchop1 0 {vdd}
xchop1 inn1 inp1 a1p a1n ao1p ao1n o1p o1n 0 0 0 vdd vchop1 0 chopper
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

* centre the output common modes, then find the input offsets, three times
* The common mode is centred at the input of the pass before, so a later pass
* centres it at the offset. Centred at zero input alone, where an offset
* of 0.8 mV clips the outputs, the sweep of tt sample 1 in the clean-clone run
* of 8bd0ac1 ran off the common mode and read a gain of 47 at zero output
* against 6600 at tt. With the circuit's own OTA1 at tt sample 4 (offset
* +1.14 mV), the first pass's offset search dropped the common mode to 0.29 V
* as the output left its clip, so it read the offset at 1.02 mV, and after two
* passes the sweep crossed zero at a common mode of 0.545 V; the third pass
* centres it at 0.601 V (scratch run on that sample's aligned deck at 33d99cc).
repeat 3
  * The bisection keeps the common mode at both ends of its bracket and ends
  * where the line through them crosses 0.6 V, or in the bracket's middle where
  * an end was never evaluated.
  set lo1 = 0.05
  set hi1 = 1.0
  set lo2 = 0.05
  set hi2 = 1.0
  set cmlo1 = 9
  set cmhi1 = -9
  set cmlo2 = 9
  set cmhi2 = -9
  repeat 16
    let mid = ($lo1 + $hi1)/2
    set mid1 = "$&mid"
    let mid = ($lo2 + $hi2)/2
    set mid2 = "$&mid"
    alter vcf1 dc = $mid1
    alter vcf2 dc = $mid2
    op
    let cm1 = (v(o1p) + v(o1n))/2
    let cm2 = (v(o2p) + v(o2n))/2
    if cm1 > 0.6
      set lo1 = $mid1
      set cmlo1 = "$&cm1"
    else
      set hi1 = $mid1
      set cmhi1 = "$&cm1"
    end
    if cm2 > 0.6
      set lo2 = $mid2
      set cmlo2 = "$&cm2"
    else
      set hi2 = $mid2
      set cmhi2 = "$&cm2"
    end
  end
  let mid = ($lo1 + $hi1)/2
  if ($cmlo1 < 5) & ($cmhi1 > -5)
    let mid = $lo1 + ($cmlo1 - 0.6)*($hi1 - $lo1)/($cmlo1 - $cmhi1)
  end
  set mid1 = "$&mid"
  let mid = ($lo2 + $hi2)/2
  if ($cmlo2 < 5) & ($cmhi2 > -5)
    let mid = $lo2 + ($cmlo2 - 0.6)*($hi2 - $lo2)/($cmlo2 - $cmhi2)
  end
  set mid2 = "$&mid"
  alter vcf1 dc = $mid1
  alter vcf2 dc = $mid2
  set alo1 = -0.01
  set ahi1 = 0.01
  set alo2 = -0.01
  set ahi2 = 0.01
  set dlo1 = -9
  set dhi1 = 9
  set dlo2 = -9
  set dhi2 = 9
  repeat 16
    let mid = ($alo1 + $ahi1)/2
    set amid1 = "$&mid"
    let mid = ($alo2 + $ahi2)/2
    set amid2 = "$&mid"
    alter vin1 dc = $amid1
    alter vin2 dc = $amid2
    op
    let d1 = v(o1p) - v(o1n)
    let d2 = v(o2p) - v(o2n)
    if d1 > 0
      set ahi1 = $amid1
      set dhi1 = "$&d1"
    else
      set alo1 = $amid1
      set dlo1 = "$&d1"
    end
    if d2 > 0
      set ahi2 = $amid2
      set dhi2 = "$&d2"
    else
      set alo2 = $amid2
      set dlo2 = "$&d2"
    end
  end
  let mid = ($alo1 + $ahi1)/2
  if ($dlo1 > -5) & ($dhi1 < 5)
    let mid = $alo1 - $dlo1*($ahi1 - $alo1)/($dhi1 - $dlo1)
  end
  set amid1 = "$&mid"
  let mid = ($alo2 + $ahi2)/2
  if ($dlo2 > -5) & ($dhi2 < 5)
    let mid = $alo2 - $dlo2*($ahi2 - $alo2)/($dhi2 - $dlo2)
  end
  set amid2 = "$&mid"
  alter vin1 dc = $amid1
  alter vin2 dc = $amid2
end
echo "offset1_v = $amid1"
echo "offset2_v = $amid2"
* sweep each input 2 mV either side of its offset, in 4 uV steps: against 2 uV
* steps, scratch runs at tt and ss_hot on the netlists of the clean-clone
* sign-off run of cca374d gave the gains at the 19 output levels within 1.8 %
* (0.2 % at ss_hot) and the clipping range within 1 uV, at 28 s of CPU
* against 42 s at tt
let start = $amid1 - 2e-3
let stop = $amid1 + 2e-3
dc vin1 $&start $&stop 4e-6
let out1 = v(o1p) - v(o1n)
let common1 = (v(o1p) + v(o1n))/2
wrdata ota1_transfer.txt out1 common1
let start = $amid2 - 2e-3
let stop = $amid2 + 2e-3
dc vin2 $&start $&stop 4e-6
let out2 = v(o2p) - v(o2n)
let common2 = (v(o2p) + v(o2n))/2
wrdata ota2_transfer.txt out2 common2

* take the capacitance outside OTA1's input quad at 1 MHz, differential drive
* With the chopper's supply at 0 every enable is low, so all four input
* switches are off at their own junction bias and the drive sees only what
* stays on a virtual ground across a toggle. The output quad's PMOS wells are
* then forward biased from the OTA outputs, which this run does not read.
alter vchop1 dc = 0
alter vin1 ac = 1
ac lin 1 1e6 1e6
let ota1_outside_f = abs(imag(i(ein1p)))/(2*pi*1e6*0.5)
print ota1_outside_f

* simulator cost
rusage time totiter traniter tranpoints
.endc
