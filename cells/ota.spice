* folded-cascode OTA
.subckt ota inp inn outp outn cmfb vbcm ib vdd vss

* bias reference
xmb ib ib vdd vdd sg13_lv_pmos w=60u l=1u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u   $ 2.5 uA per finger, near 0.1 V overdrive at -40 C, ib pin 0.57 V at ss_cold and 0.90 V at ff_cold

* input pair and tail
xmt tail ib vdd vdd sg13_lv_pmos w=280u l=1u ng=56 ad=53.2p as=54.7p pd=301.3u ps=311.9u   $ 56 fingers give 140 uA, the slew current of the pair
xm1 foldn inp tail tail sg13_lv_pmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u   $ 70 uA at about 1.2 uA/um, 0.78 mS at ss_hot for about 120 fF of input capacitance
xm2 foldp inn tail tail sg13_lv_pmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u   $ matches xm1

* folding-node sinks
xm3 foldn vbn vss vss sg13_lv_nmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u   $ 16 fingers of xmn carry 80 uA of the 105 uA sink
xm4 foldp vbn vss vss sg13_lv_nmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u   $ matches xm3
xm3c foldn cmfb vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ controlled share of about 22 uA, small gate keeps the cmfb node near 35 fF per side
xm4c foldp cmfb vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ matches xm3c

* regulated NMOS cascodes
* The cascode gates are driven by one-transistor boosters that sense the folding
* nodes, because the NMOS intrinsic gain of about 25 at L <= 1 um leaves a plain
* cascode below 55 dB at ss_hot. The folding nodes settle at the booster Vgs.
xm5 outn gcn foldn vss sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u   $ short channel keeps the folding-node pole high, the booster supplies the gain
xm6 outp gcp foldp vss sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u   $ matches xm5
xm11 gcn foldn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ its Vgs at 5 uA puts the folding node at 0.25 V (ss_hot) to 0.36 V (ss_cold)
xm12 gcp foldp vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ matches xm11
xm13 gcn ib vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ two reference fingers, 5 uA booster load
xm14 gcp ib vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ matches xm13

* PMOS cascode loads
xm7 outn vbcp loadn vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   $ about 1 uA/um, low saturation voltage for the 0.725 V swing end
xm8 outp vbcp loadp vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   $ matches xm7
xm9 loadn ib vdd vdd sg13_lv_pmos w=70u l=1u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u   $ 14 reference fingers, 35 uA
xm10 loadp ib vdd vdd sg13_lv_pmos w=70u l=1u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u   $ matches xm9

* sink bias
xmnf vbn ib vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   $ four reference fingers, 10 uA
xmn vbn vbn vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ one eighth of xm3 at the same current density

* replica of the controlled sink
xmrf vbcm ib vdd vdd sg13_lv_pmos w=25u l=1u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u   $ five reference fingers, 12.5 uA
xmr vbcm vbcm vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ one finger of xm3c geometry near its current density, so cmfb settles within 12 mV of vbcm

* PMOS cascode bias
xmpf vbcp vbn vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ copy of xmn, 10 uA
xmp vbcp vbcp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ about 10 uA/um, leaves 0.19 to 0.26 V across the loads
.ends ota
