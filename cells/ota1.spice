* first integrator OTA, folded cascode
.subckt ota1 inp inn outp outn cmfb vbcm ib vdd vss

* bias reference
xmb ib ib vdd vdd sg13_lv_pmos w=120u l=1u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u   $ 1.25 uA per finger, so the mirrored loads saturate near 0.16 V at ss_hot

* input pair and tail
xmt tail ib vdd vdd sg13_lv_pmos w=560u l=1u ng=112 ad=106.4p as=107.9p pd=602.6u ps=613.2u   $ 112 fingers give 140 uA, the slew current of the pair
xm1 foldn inp tail tail sg13_lv_pmos w=70u l=0.5u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u   $ 70 uA near weak inversion, 35 um2 of gate against flicker while its capacitance on the virtual ground stays small
xm2 foldp inn tail tail sg13_lv_pmos w=70u l=0.5u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u   $ matches xm1

* folding-node sinks
xm3 foldn vbn vss vss sg13_lv_nmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   $ eight fingers of xmn carry 60 uA, long channel at 7.5 uA per finger keeps gm below the pair's
xm4 foldp vbn vss vss sg13_lv_nmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   $ matches xm3
xm3c foldn cmfb vss vss sg13_lv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   $ controlled share of 25 uA in xm3's finger, so a current error moves cmfb a third as far as with 10 uA while the sinks' total gm and noise stay
xm4c foldp cmfb vss vss sg13_lv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   $ matches xm3c

* regulated NMOS cascodes
* The cascode gates are driven by one-transistor boosters that sense the folding
* nodes, because the NMOS intrinsic gain of about 25 at L <= 1 um leaves a plain
* cascode below 55 dB at ss_hot. The folding nodes settle at the booster Vgs.
xm5 outn gcn foldn vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   $ 15 uA near weak inversion for the 0.475 V swing end, narrow for a small output node
xm6 outp gcp foldp vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   $ matches xm5
xm11 gcn foldn vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ its Vgs at 10 uA sets the folding node between the sink and cascode saturation voltages
xm12 gcp foldp vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ matches xm11
xm13 gcn ib vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   $ eight reference fingers, 10 uA, which keeps the booster's share of the sampled noise small
xm14 gcp ib vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   $ matches xm13

* PMOS cascode loads
* The output chopper quad's on resistance (19.4 kOhm at 0.55 V, ss_cold) makes a pole
* with the output node, so both cascodes are kept narrow to hold the phase margin.
xm7 outn vbcp loadn vdd sg13_lv_pmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u   $ 0.5 uA/um for the 0.725 V swing end, narrow for a small output node
xm8 outp vbcp loadp vdd sg13_lv_pmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u   $ matches xm7
xm9 loadn ib vdd vdd sg13_lv_pmos w=60u l=1u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u   $ 12 reference fingers, 15 uA, low gm against the pair
xm10 loadp ib vdd vdd sg13_lv_pmos w=60u l=1u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u   $ matches xm9

* sink bias
xmnf vbn ib vdd vdd sg13_lv_pmos w=30u l=1u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u   $ six reference fingers, 7.5 uA
xmn vbn vbn vss vss sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ one finger of xm3

* replica of one folding node at a quarter of its currents
* vbcm is the gate voltage at which one finger of xm3c carries what a quarter
* of the tail half and of a load leave over a quarter of xm3, with each copy
* at its device's Vds, so the cmfb node settles at vbcm and the output common
* mode at vcm over the corners. A single sink finger tied as a diode would
* miss the loads' and the tail's loss of current at low headroom (27 mV of
* common mode at 1.08 V and -40 C).
xrt rtail ib vdd vdd sg13_lv_pmos w=70u l=1u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u   $ 14 of the tail's 112 fingers, a quarter of one side's current
xrip vbcm inp rtail rtail sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ pair copy on the real inputs, so rtail sits at the tail's voltage; two fingers, 14 % more gate on each input
xrin vbcm inn rtail rtail sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ other half, so the pair copy's current does not move with the differential input
xrl rload ib vdd vdd sg13_lv_pmos w=15u l=1u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u   $ three of a load's twelve fingers
xrc vbcm vbcp rload vdd sg13_lv_pmos w=7.5u l=0.5u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u   $ cascode copy at a quarter of xm7, so rload sits at the load's Vds
xrs vbcm vbn vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ two of xm3's eight fingers; vbcm near the folding node's voltage
xrcd vbcm vbcm vss vss sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ one of xm3c's four fingers, diode, takes the remainder

* PMOS cascode bias
xmpf vbcp vbn vss vss sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ copy of xmn, 7.5 uA
xmp vbcp vbcp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ about 4 uA/um, puts the loads 5 mV above saturation at ss_hot and 20 mV at tt
.ends ota1
