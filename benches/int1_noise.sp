first integrator noise estimate
* Small-signal noise of the first integrator in its two phase networks, each
* switch held on or off at its phase. ngspice has no periodic noise analysis,
* so the post script folds the sampled totals into the band as an estimate.
* Sensors are noiseless controlled sources that draw no current from the IP.

.include cells/ota1.spice
.include cells/chopper.spice
.include cells/cmfb.spice

* Newton from zero failed on every operating point of this run at every corner
* and fell back to gmin stepping, so each one starts there.
.option noopiter

.param iib=30u

* bench supplies and references, noiseless
vdd vdd 0 {vdd}
vrefp vrefp 0 1.0
vrefn vrefn 0 0.2
vcm vcm 0 0.6
vcmi vcmi 0 0.3
vinp inp_s 0 dc 0.6 ac 1
vinn inn_s 0 dc 0.6
rinp inp_s inp 100 noisy=0
rinn inn_s inn 100 noisy=0

* one unit with its input gate, as in phase 1
.subckt sample_unit in top bottom vdd
xc top bottom cap_cmim w=6.40u l=6.40u
xn bottom vdd in 0 sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp bottom 0 in vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
.ends sample_unit

* one unit on its zero gate, as in phase 2 at code 8
.subckt zero_unit vcm top bottom vdd
xc top bottom cap_cmim w=6.40u l=6.40u
xn bottom vdd vcm 0 sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp bottom 0 vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
.ends zero_unit

* phase 1: units sample the input, top plates on vcmi
xs0p inp t1p b0p vdd sample_unit
xs1p inp t1p b1p vdd sample_unit
xs2p inp t1p b2p vdd sample_unit
xs3p inp t1p b3p vdd sample_unit
xs4p inp t1p b4p vdd sample_unit
xs5p inp t1p b5p vdd sample_unit
xs6p inp t1p b6p vdd sample_unit
xs7p inp t1p b7p vdd sample_unit
xs0n inn t1n b0n vdd sample_unit
xs1n inn t1n b1n vdd sample_unit
xs2n inn t1n b2n vdd sample_unit
xs3n inn t1n b3n vdd sample_unit
xs4n inn t1n b4n vdd sample_unit
xs5n inn t1n b5n vdd sample_unit
xs6n inn t1n b6n vdd sample_unit
xs7n inn t1n b7n vdd sample_unit

* phase 1: half units reset to vcm
xchp1 t1p bh1p cap_cmim w=4.51u l=4.51u
xhnp1 bh1p vdd vcm 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xhpp1 bh1p 0 vcm vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xchn1 t1n bh1n cap_cmim w=4.51u l=4.51u
xhnn1 bh1n vdd vcm 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xhpn1 bh1n 0 vcm vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* phase 1: top-plate gates to vcmi
xtcp t1p vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xtcn t1n vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
ctw1p t1p 0 30f
ctw1n t1n 0 30f

* phase 1 sensor: top-plate charge over Cs, frozen when phase 1 opens
* The wiring carries its share of the charge too. The gains are set in the
* control section from the deck's own capacitances.
e1p0 q1p0 0 t1p b0p 0
e1p1 q1p1 q1p0 t1p b1p 0
e1p2 q1p2 q1p1 t1p b2p 0
e1p3 q1p3 q1p2 t1p b3p 0
e1p4 q1p4 q1p3 t1p b4p 0
e1p5 q1p5 q1p4 t1p b5p 0
e1p6 q1p6 q1p5 t1p b6p 0
e1p7 q1p7 q1p6 t1p b7p 0
e1ph q1ph q1p7 t1p bh1p 0
e1pw q1p q1ph t1p 0 0
e1n0 q1n0 0 t1n b0n 0
e1n1 q1n1 q1n0 t1n b1n 0
e1n2 q1n2 q1n1 t1n b2n 0
e1n3 q1n3 q1n2 t1n b3n 0
e1n4 q1n4 q1n3 t1n b4n 0
e1n5 q1n5 q1n4 t1n b5n 0
e1n6 q1n6 q1n5 t1n b6n 0
e1n7 q1n7 q1n6 t1n b7n 0
e1nh q1nh q1n7 t1n bh1n 0
e1nw q1n q1nh t1n 0 0

* phase 2: units on vcm, half units on the references
xz0p vcm t2p z0p vdd zero_unit
xz1p vcm t2p z1p vdd zero_unit
xz2p vcm t2p z2p vdd zero_unit
xz3p vcm t2p z3p vdd zero_unit
xz4p vcm t2p z4p vdd zero_unit
xz5p vcm t2p z5p vdd zero_unit
xz6p vcm t2p z6p vdd zero_unit
xz7p vcm t2p z7p vdd zero_unit
xz0n vcm t2n z0n vdd zero_unit
xz1n vcm t2n z1n vdd zero_unit
xz2n vcm t2n z2n vdd zero_unit
xz3n vcm t2n z3n vdd zero_unit
xz4n vcm t2n z4n vdd zero_unit
xz5n vcm t2n z5n vdd zero_unit
xz6n vcm t2n z6n vdd zero_unit
xz7n vcm t2n z7n vdd zero_unit
xchp2 t2p bh2p cap_cmim w=4.51u l=4.51u
xhsp2 bh2p 0 vrefp vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xchn2 t2n bh2n cap_cmim w=4.51u l=4.51u
xhsn2 bh2n vdd vrefn 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* phase 2: top-plate gates to the virtual grounds
xtgp t2p vdd vgp 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xtgn t2n vdd vgn 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
ctw2p t2p 0 30f
ctw2n t2n 0 30f

* phase 2: chopped amplifier, integrating capacitors and output loads
* The chopper is held straight, chop tied low.
iib ib 0 {iib}
rib ib 0 20meg noisy=0
xchop vgp vgn ainp ainn aoutp aoutn i1p i1n 0 0 0 vdd vdd 0 chopper
* start the chopper's logic in its held-straight state, which spares the
* operating point the source stepping that its latches otherwise cost
.nodeset v(xchop.chopb)={vdd} v(xchop.held)=0 v(xchop.heldb)={vdd} v(xchop.heldf)=0 v(xchop.state)=0
.nodeset v(xchop.stateb)={vdd} v(xchop.statef)=0 v(xchop.ss)={vdd} v(xchop.csb)=0 v(xchop.cs)={vdd}
.nodeset v(xchop.sx)=0 v(xchop.cxb)={vdd} v(xchop.cx)=0 v(xchop.opens)={vdd} v(xchop.opensb)=0
.nodeset v(xchop.takes)=0 v(xchop.takesb)={vdd} v(xchop.phi2b_local)={vdd} v(xchop.phi2db_local)=0
xota otainp ainn aoutp aoutn cmfb vbcm ib vdd 0 ota1
xcop i1p 0 cap_cmim w=28.81u l=28.81u
xcon i1n 0 cap_cmim w=28.81u l=28.81u
xcmfb i1p i1n cmfb vcm vbcm 0 vdd vdd 0 vdd 0 cmfb
xcip vgp i1p cap_cmim w=40.77u l=40.77u
xcin vgn i1n cap_cmim w=40.77u l=40.77u
cvgp vgp 0 20f
cvgn vgn 0 20f
ci1p i1p 0 50f
ci1n i1n 0 50f
cainp ainp 0 5f
cainn ainn 0 5f
caoutp aoutp 0 5f
caoutn aoutn 0 5f

* referral check source in series with the OTA's positive input
* Its gain is 0, a plain wire, in every run but the referral check, which
* sets it to 1 and so puts the thermal noise of rcheck (4kTR, the resistor
* open at its node) at the negative virtual ground of the straight chopper.
* It sits in this network and not in a copy beside it, since a copy's devices
* take part in every operating point and noise run. On the schematic netlists
* of commit 221109d at tt, a scratch run with a copy took 78 s of CPU, and one
* without any check 26 s.
echeck otainp ainp check 0 0
rcheck check 0 10k

* phase 2 DC paths
* The 1 GOhm paths hold the virtual grounds 0.3 V under the outputs and the
* CMFB node at a searched level. They are noiseless so that only the IP counts.
vshp i1p fbp dc 0.3
vshn i1n fbn dc 0.3
rfp fbp vgp 1g noisy=0
rfn fbn vgn 1g noisy=0
vcf cmhold 0 dc 0.4
rcf cmhold cmfb 1g noisy=0

* phase 2 sensor: charge that the units and the wiring take away over Cs,
* frozen when phase 2 opens
* The rest of the charge on CI, that of the OTA input and the chopper quad,
* follows the virtual ground and is not integrated. Each unit is sensed across
* its plates, as in phase 1, so that the bottom-plate gates count too; for the
* OTA's noise this is (C + Ctw) times the top-plate voltage.
e2p0 q2p0 0 t2p z0p 0
e2p1 q2p1 q2p0 t2p z1p 0
e2p2 q2p2 q2p1 t2p z2p 0
e2p3 q2p3 q2p2 t2p z3p 0
e2p4 q2p4 q2p3 t2p z4p 0
e2p5 q2p5 q2p4 t2p z5p 0
e2p6 q2p6 q2p5 t2p z6p 0
e2p7 q2p7 q2p6 t2p z7p 0
e2ph q2ph q2p7 t2p bh2p 0
e2pw q2p q2ph t2p 0 0
e2n0 q2n0 0 t2n z0n 0
e2n1 q2n1 q2n0 t2n z1n 0
e2n2 q2n2 q2n1 t2n z2n 0
e2n3 q2n3 q2n2 t2n z3n 0
e2n4 q2n4 q2n3 t2n z4n 0
e2n5 q2n5 q2n4 t2n z5n 0
e2n6 q2n6 q2n5 t2n z6n 0
e2n7 q2n7 q2n6 t2n z7n 0
e2nh q2nh q2n7 t2n bh2n 0
e2nw q2n q2nh t2n 0 0

* rppd thermal noise check against kT/C
vrc rc_s 0 dc 0.6 ac 1
xrc rc_s rc 0 rppd w=1e-6 l=10e-6
crc rc 0 1p

.control
set noaskquit

* centre the output common mode by bisection on the CMFB hold
set low = 0.05
set high = 0.95
repeat 22
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vcf dc = $middle
  op
  if (v(i1p) + v(i1n))/2 > 0.6
    set low = $middle
  else
    set high = $middle
  end
end
op
let output_cm = (v(i1p) + v(i1n))/2
let output_diff_mv = (v(i1p) - v(i1n))*1e3
echo "operating point: output common mode $&output_cm V, differential $&output_diff_mv mV"

* leakage into the virtual ground, through the noiseless DC path
let leakage_current = (v(fbp) - v(vgp))/1e9
print leakage_current > leakage_current.txt

* set the sensor gains from the deck's own capacitances
* Each side is referred to the units that sample its input in phase 1. The
* gains are read back and summed, so that the post script sees an alter that
* did not take.
foreach side p n
  let sampling = 0
  foreach unit 0 1 2 3 4 5 6 7
    let sampling = sampling + @c.xs{$unit}{$side}.xc.c1[capacitance]
  end
  let top = @c.xch{$side}1.c1[capacitance] + @ctw1{$side}[capacitance]
  alter @e1{$side}h[gain] = @c.xch{$side}1.c1[capacitance]/sampling
  alter @e1{$side}w[gain] = @ctw1{$side}[capacitance]/sampling
  let phase1 = @e1{$side}h[gain] + @e1{$side}w[gain]
  foreach unit 0 1 2 3 4 5 6 7
    let capacitance = @c.xs{$unit}{$side}.xc.c1[capacitance]
    let top = top + capacitance
    alter @e1{$side}{$unit}[gain] = capacitance/sampling
    let phase1 = phase1 + @e1{$side}{$unit}[gain]
  end

  let units = @c.xch{$side}2.c1[capacitance]
  let wiring = @ctw2{$side}[capacitance]
  alter @e2{$side}h[gain] = units/sampling
  alter @e2{$side}w[gain] = wiring/sampling
  let phase2 = @e2{$side}h[gain] + @e2{$side}w[gain]
  foreach unit 0 1 2 3 4 5 6 7
    let capacitance = @c.xz{$unit}{$side}.xc.c1[capacitance]
    let units = units + capacitance
    alter @e2{$side}{$unit}[gain] = capacitance/sampling
    let phase2 = phase2 + @e2{$side}{$unit}[gain]
  end

  let sampling_{$side}_f = sampling
  let top1_{$side}_f = top
  let units_{$side}_f = units
  let wiring_{$side}_f = wiring
  let phase1_gain_{$side} = phase1
  let phase2_gain_{$side} = phase2
end
let check_resistance = @rcheck[resistance]
print sampling_p_f sampling_n_f top1_p_f top1_n_f units_p_f units_n_f wiring_p_f wiring_n_f > referral.txt
print phase1_gain_p phase1_gain_n phase2_gain_p phase2_gain_n check_resistance >> referral.txt

* sampled totals of both phases and the in-band part of phase 2
* Each noise run leaves its integrated plot current, which print writes out.
* destroy all comes first, so that a failed run prints only the constants
* instead of the previous run's values.
destroy all
noise v(q1p,q1n) vinp dec 20 1 100g 1
print all > noise_phase1.txt
destroy all
noise v(q2p,q2n) vinp dec 20 1 100g 1
print all > noise_phase2.txt
destroy all
noise v(q2p,q2n) vinp dec 40 1 125k 1
print all > noise_band.txt

* phase 2 densities for the white and flicker fit
* A run at one frequency leaves its density plot current, with the frequency.
* The points start at 1 kHz because the 1 GOhm DC path across CI shapes the
* static network's density below about 500 Hz, and the clocked loop has no
* such path. The band run from 1 kHz checks the fit between the points.
destroy all
noise v(q2p,q2n) vinp dec 40 1k 125k 1
print all > noise_band_fit.txt
destroy all
noise v(q2p,q2n) vinp lin 1 1k 1k 1
print all > noise_density_1k.txt
destroy all
noise v(q2p,q2n) vinp lin 1 10k 10k 1
print all > noise_density_10k.txt
destroy all
noise v(q2p,q2n) vinp lin 1 100k 100k 1
print all > noise_density_100k.txt
destroy all
noise v(q2p,q2n) vinp lin 1 1meg 1meg 1
print all > noise_density_1meg.txt
destroy all
noise v(q2p,q2n) vinp lin 1 2meg 2meg 1
print all > noise_density_2meg.txt

* referral check at 10 kHz, the check source on
destroy all
alter @echeck[gain] = 1
noise v(q2p,q2n) vinp lin 1 10k 10k 1
print all > noise_check.txt
alter @echeck[gain] = 0

* rppd check
destroy all
noise v(rc) vrc dec 20 1 100g 1
print onoise_total > noise_rppd.txt

* simulator cost
rusage time totiter traniter tranpoints
.endc
.end
