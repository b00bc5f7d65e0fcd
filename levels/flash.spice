* flash bias and strobe
* Shared by the 15 comparators, and placed alone by the comparator benches.
.subckt flash_drive ibias phi1 vbp vbl strobeb vdd vss

* gain stage bias
xbn vbp ibias vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ copy of the bias cell's diode, 10 uA
xbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ same geometry as the 15 tails
xcbp vbp vdd cap_cmim w=18.2u l=18.2u   $ 0.5 pF holds the tails' gate against their drains' steps

* latch input bias
* The latch inputs rest one PMOS gate-source drop below vdd, so the latch
* pairs start with the same overdrive at every corner.
xln vbl ibias vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ 10 uA
xlp vbl vbl vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 0.43 V at ss_cold, 0.59 V at tt, 0.75 V at ff_cold
xcbl vbl vss cap_cmim w=25.8u l=25.8u   $ 1 pF takes the 30 clamps' charge each phase 2

* strobe delay
* An RC on phase 1 and three inverters give the strobe 1.5 ns after the rise
* at ff_cold, 2.0 ns at tt and 3.0 ns at ss_cold, 2.7 to 4.2 ns after I2 joins
* the input capacitors.
xrd phi1 sd vss rppd w=1u l=36u   $ 9 kOhm, at 12 kOhm a 2 mV decision at ss_cold took 7.45 ns from the rise
xcd sd vss cap_cmim w=11u l=11u   $ 0.18 pF
xd1n s1 sd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd1p s1 sd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd2n s2 s1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd2p s2 s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3n strobeb s2 vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 15 tails and resets, about 0.3 pF with the route
xd3p strobeb s2 vdd vdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u
cw_strobe strobeb vss 20f   $ estimated route along the flash
.ends flash_drive

* flash quantizer
* Comparator k decides I2 against a threshold of (k - 7) x 25 mV differential,
* taken from the ladder taps 0.6 V +- (k - 7) x 12.5 mV. Each comparator holds
* its taps on its input capacitors in phase 2, takes I2 on them from the phase
* 2d fall, and compares on a strobe 1.9 to 3.6 ns after the phase 1 rise.
.subckt flash i2p i2n tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi ibias
+ phi1 phi1b phi2 phi2b phi2d phi2db
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 vdd vss

* bias and strobe
xdrive ibias phi1 vbp vbl strobeb vdd vss flash_drive
cw_ibias ibias vss 20f   $ estimated route from the bias cell

* comparators
xc0 i2p i2n tn7 tp7 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm0 thermb0 vdd vss comparator
xc1 i2p i2n tn6 tp6 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm1 thermb1 vdd vss comparator
xc2 i2p i2n tn5 tp5 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm2 thermb2 vdd vss comparator
xc3 i2p i2n tn4 tp4 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm3 thermb3 vdd vss comparator
xc4 i2p i2n tn3 tp3 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm4 thermb4 vdd vss comparator
xc5 i2p i2n tn2 tp2 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm5 thermb5 vdd vss comparator
xc6 i2p i2n tn1 tp1 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm6 thermb6 vdd vss comparator
xc7 i2p i2n vcm vcm phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm7 thermb7 vdd vss comparator
xc8 i2p i2n tp1 tn1 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm8 thermb8 vdd vss comparator
xc9 i2p i2n tp2 tn2 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm9 thermb9 vdd vss comparator
xc10 i2p i2n tp3 tn3 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm10 thermb10 vdd vss comparator
xc11 i2p i2n tp4 tn4 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm11 thermb11 vdd vss comparator
xc12 i2p i2n tp5 tn5 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm12 thermb12 vdd vss comparator
xc13 i2p i2n tp6 tn6 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm13 thermb13 vdd vss comparator
xc14 i2p i2n tp7 tn7 phi2 phi2b phi2d phi2db strobeb vcmi vbp vbl therm14 thermb14 vdd vss comparator

* wiring
cw_t0 therm0 vss 10f   $ estimated route to the logic
cw_tb0 thermb0 vss 2f    $ unused complement, local wire
cw_t1 therm1 vss 10f
cw_tb1 thermb1 vss 2f
cw_t2 therm2 vss 10f
cw_tb2 thermb2 vss 2f
cw_t3 therm3 vss 10f
cw_tb3 thermb3 vss 2f
cw_t4 therm4 vss 10f
cw_tb4 thermb4 vss 2f
cw_t5 therm5 vss 10f
cw_tb5 thermb5 vss 2f
cw_t6 therm6 vss 10f
cw_tb6 thermb6 vss 2f
cw_t7 therm7 vss 10f
cw_tb7 thermb7 vss 2f
cw_t8 therm8 vss 10f
cw_tb8 thermb8 vss 2f
cw_t9 therm9 vss 10f
cw_tb9 thermb9 vss 2f
cw_t10 therm10 vss 10f
cw_tb10 thermb10 vss 2f
cw_t11 therm11 vss 10f
cw_tb11 thermb11 vss 2f
cw_t12 therm12 vss 10f
cw_tb12 thermb12 vss 2f
cw_t13 therm13 vss 10f
cw_tb13 thermb13 vss 2f
cw_t14 therm14 vss 10f
cw_tb14 thermb14 vss 2f
.ends flash
