chopper toggle testbench
* The chopper cell runs from the clock buffers with chop from a logic output.
* A small DC offset on each side of both quads shows at the end of every
* phase 1 which way each quad passes.

.include cells/clocks.spice
.include cells/chopper.spice

.param tclk=125n
.param first_rise=5n
.param offset=20m
.csparam tclk={tclk}
.csparam first_rise={first_rise}
.csparam offset={offset}
.csparam clock_count=12

* supply ramped over 50 ns, as in the whole-circuit harness
vsup vdd_src 0 pwl(0 0 50n {vdd})
rsup vdd_src vdd 0.5

* four non-overlapping phases, 0.2 ns edges, 50 Ohm drivers
vphi1 phi1_s 0 pulse(0 {vdd} {first_rise} 0.2n 0.2n 59.8n {tclk})
rphi1 phi1_s phi1_in 50
vphi1d phi1d_s 0 pulse(0 {vdd} {first_rise} 0.2n 0.2n 60.8n {tclk})
rphi1d phi1d_s phi1d_in 50
vphi2 phi2_s 0 pulse(0 {vdd} {first_rise + 62.5n} 0.2n 0.2n 59.8n {tclk})
rphi2 phi2_s phi2_in 50
vphi2d phi2d_s 0 pulse(0 {vdd} {first_rise + 62.5n} 0.2n 0.2n 60.8n {tclk})
rphi2d phi2d_s phi2d_in 50
xclocks phi1_in phi1d_in phi2_in phi2d_in phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 clocks

* phase line loads of the other blocks
* Sized so that the chopper sees the phase edges of a 12-clock whole-circuit
* run at tt within 10 ps (phase 2d falls in 0.25 ns from 90 to 10 %), and its
* slave opens for the same 1.12 ns in the gap after phase 2.
cl_phi1 phi1 0 80f
cl_phi2 phi2 0 35f
cl_phi2d phi2d 0 145f

* chop of clocks 0 to 11: 0 0 1 0 1 0 0 0 1 0 1 0
* Each change comes 10 ns after a phase 1 rise, with 0.1 ns edges through the
* logic's 2 kOhm output resistor. Clocks 6 and 7 hold chop low, as chop_en low
* does, so a state that is inverted and a clock late fails too, which a steady
* toggle would not show.
vchop chop_q 0 pwl(0 0 265n 0 265.1n {vdd} 390n {vdd} 390.1n 0 515n 0 515.1n {vdd} 640n {vdd} 640.1n 0
+ 1015n 0 1015.1n {vdd} 1140n {vdd} 1140.1n 0 1265n 0 1265.1n {vdd} 1390n {vdd} 1390.1n 0)
xr_chop chop_q chop 0 rppd w=0.5e-6 l=3.66e-6

* device under test
xchop vgp vgn ainp ainn aoutp aoutn i1p i1n chop phi1 phi2 phi2d vdd 0 chopper

* virtual grounds, each offset by 20 mV from vcmi through 1 kOhm
vvgp vgp_s 0 {0.3 + offset}
rvgp vgp_s vgp 1k
vvgn vgn_s 0 {0.3 - offset}
rvgn vgn_s vgn 1k
cw_vgp vgp 0 20f
cw_vgn vgn 0 20f

* OTA1 input gates, returned to vcmi
vcmi vcmi 0 0.3
cota_inp ainp 0 125f
cota_inn ainn 0 125f
cw_ainp ainp 0 5f
cw_ainn ainn 0 5f
rin_p ainp vcmi 10k
rin_n ainn vcmi 10k

* OTA1 outputs, each offset by 20 mV from vcm through 1 kOhm
vaoutp aoutp_s 0 {0.6 + offset}
raoutp aoutp_s aoutp 1k
vaoutn aoutn_s 0 {0.6 - offset}
raoutn aoutn_s aoutn 1k
cota_outp aoutp 0 40f   $ estimated cascode drains
cota_outn aoutn 0 40f
cw_aoutp aoutp 0 5f
cw_aoutn aoutn 0 5f

* first integrator outputs with their 1.25 pF, returned to vcm
vcm vcm 0 0.6
ci1p i1p 0 1.25p
ci1n i1n 0 1.25p
cw_i1p i1p 0 50f
cw_i1n i1n 0 50f
rout_p i1p vcm 20k
rout_n i1n vcm 20k

.option reltol=1e-3

.control
save v(vdd_src) v(chop) v(ainp) v(ainn) v(i1p) v(i1n)
let stop = first_rise + clock_count*tclk + 62e-9
tran 0.1n $&stop 0 1n uic

* read each quad side at the end of phase 1
* A side reads +1 above its common mode by a quarter of the offset, -1 below,
* and 0 in between. Straight passes vgn to ainp and aoutp to i1p.
let band = offset/4
let straightv = ((v(ainp) - 0.3) lt -band) * ((v(ainn) - 0.3) gt band)
+ * ((v(i1p) - 0.6) gt band) * ((v(i1n) - 0.6) lt -band)
let crossedv = ((v(ainp) - 0.3) gt band) * ((v(ainn) - 0.3) lt -band)
+ * ((v(i1p) - 0.6) lt -band) * ((v(i1n) - 0.6) gt band)
let quadv = crossedv + 2*(1 - straightv - crossedv)
let vth = vecmax(v(vdd_src))/2
let chopv = v(chop) gt vth

compose planned values 0 0 1 0 1 0 0 0 1 0 1 0
let quads = 0*vector(clock_count + 1)
let chops = 0*vector(clock_count + 1)
let n = 1
while n le clock_count
  let t = first_rise + n*tclk + 59e-9
  let sample = -1
  meas tran sample find quadv at=$&t
  let quads[n] = sample
  let sample = -1
  meas tran sample find chopv at=$&t
  let chops[n] = sample
  let n = n + 1
end
echo "quad states: $&quads"

* count clocks whose quads are not in the state of chop of the clock before
* Clock n runs in the state that the slave took in the gap after phase 2 of
* clock n - 1. A chop input off its planned sequence voids the figure.
let chop_slips = 0
let n = 1
while n lt clock_count
  if abs(chops[n] - planned[n]) gt 0.5
    let chop_slips = chop_slips + 1
  end
  let n = n + 1
end
let toggle_errors = 0
let n = 1
while n le clock_count
  if abs(quads[n] - planned[n - 1]) gt 0.5
    let toggle_errors = toggle_errors + 1
  end
  let n = n + 1
end
if chop_slips gt 0
  echo "chop input off its planned sequence in $&chop_slips clocks"
else
  echo "toggle_errors = $&toggle_errors"
end

* simulator cost
rusage time totiter traniter tranpoints
.endc
.end
