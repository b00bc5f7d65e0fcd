* flash bias and handover
* Shared by the 15 comparators, and placed alone by the comparator benches.
.subckt flash_drive ibias phi1 phi1b phi1d phi2 phi1h_in vbp vbl i2on i2onb tapon taponb azi azo strobeb vdd vss

* handover phase buffer
* Only the flash takes the handover phase, so its buffer sits here rather than
* in the clock buffers, after both integrators in the kit's instance order,
* which keeps the mismatch draws of every block but the flash.
xhn1 h1 phi1h_in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ small input stage, light load on the bench line
xhp1 h1 phi1h_in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhn2 phi1h h1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhp2 phi1h h1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhn3 phi1hb phi1h vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhp3 phi1hb phi1h vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_phi1h phi1h vss 5f   $ estimated
cw_phi1hb phi1hb vss 5f

* gain stage bias
xbn vbp ibias vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ copy of the bias cell's diode, 10 uA
xbp vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ same geometry as the 30 tails
xcbp vbp vdd cap_cmim w=18.2u l=18.2u   $ 0.5 pF holds the tails' gate against their drains' steps

* latch input bias
* The latch inputs rest one PMOS gate-source drop below vdd, so the latch
* pairs start with the same overdrive at every corner.
xln vbl ibias vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ 10 uA
xlp vbl vbl vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ about 0.43 V at ss_cold and 0.75 V at ff_cold
xcbl vbl vss cap_cmim w=25.8u l=25.8u   $ 1 pF takes the 30 clamps' charge each phase 1

* I2 connection
* A NOR latch set by the phase 2 rise and cleared by the handover phase, so
* the input capacitors stay on I2 from the phase 2 rise through the strobe.
* The 5 fF on each side set it cleared as the supply ramps.
xsrn1 i2on phi1h vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrn2 i2on i2onb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrp1 s1 phi1h vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ series pair, twice the NMOS width each
xsrp2 i2on i2onb s1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsrn3 i2onb phi2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrn4 i2onb i2on vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrp3 s2 phi2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsrp4 i2onb i2on s2 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
ci2on i2on vss 5f
ci2onb i2onb vdd 5f

* strobe
* The latches evaluate from the phase 1 rise until I2 leaves the input
* capacitors, and reset with the handover.
xstn1 st1 phi1 sn1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xstn2 sn1 i2on vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xstp1 st1 phi1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xstp2 st1 i2on vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xstn3 st2 st1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xstp3 st2 st1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xstn4 strobeb st2 vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 15 tails and 60 resets, about 0.2 pF with the route
xstp4 strobeb st2 vdd vdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* tap connection
* The taps join once i2onb has risen, which has turned off I2's PMOS switches
* and follows the NMOS ones, so the handover breaks before it makes. They
* leave at the phase 1d fall, after both clamps have opened.
xtpn1 taponb phi1d tn1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtpn2 tn1 i2onb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtpp1 taponb phi1d vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtpp2 taponb i2onb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtpn3 tapon taponb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtpp3 tapon taponb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* auto-zero
* The input clamps close after I2 has left and open with the handover phase,
* 20 ns before phase 1 falls. The output clamps open at the phase 1 fall,
* once the second stage has settled from the input clamps' release.
xazin1 azi phi1hb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xazin2 azi i2on vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xazip1 sa1 phi1hb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xazip2 azi i2on sa1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xazon1 azo phi1b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xazon2 azo i2on vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xazop1 sa2 phi1b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xazop2 azo i2on sa2 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wiring
cw_strobe strobeb vss 20f   $ estimated routes along the flash
cw_i2on i2on vss 20f
cw_i2onb i2onb vss 20f
cw_tapon tapon vss 20f
cw_taponb taponb vss 20f
cw_azi azi vss 20f
cw_azo azo vss 20f
.ends flash_drive

* flash quantizer
* Comparator k decides I2 against a threshold of (k - 7) x 25 mV differential,
* taken from the ladder taps 0.6 V +- (k - 7) x 12.5 mV. Each comparator holds
* its input capacitors on I2 from the phase 2 rise, strobes at the phase 1
* rise, and hands the capacitors to its taps on the handover phase.
.subckt flash i2p i2n tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi ibias
+ phi1 phi1b phi1d phi2 phi1h_in
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 vdd vss

* bias and handover
xdrive ibias phi1 phi1b phi1d phi2 phi1h_in vbp vbl i2on i2onb tapon taponb azi azo strobeb vdd vss flash_drive
cw_ibias ibias vss 20f   $ estimated route from the bias cell

* comparators
xc0 i2p i2n tn7 tp7 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm0 thermb0 vdd vss comparator
xc1 i2p i2n tn6 tp6 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm1 thermb1 vdd vss comparator
xc2 i2p i2n tn5 tp5 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm2 thermb2 vdd vss comparator
xc3 i2p i2n tn4 tp4 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm3 thermb3 vdd vss comparator
xc4 i2p i2n tn3 tp3 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm4 thermb4 vdd vss comparator
xc5 i2p i2n tn2 tp2 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm5 thermb5 vdd vss comparator
xc6 i2p i2n tn1 tp1 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm6 thermb6 vdd vss comparator
xc7 i2p i2n vcm vcm i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm7 thermb7 vdd vss comparator
xc8 i2p i2n tp1 tn1 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm8 thermb8 vdd vss comparator
xc9 i2p i2n tp2 tn2 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm9 thermb9 vdd vss comparator
xc10 i2p i2n tp3 tn3 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm10 thermb10 vdd vss comparator
xc11 i2p i2n tp4 tn4 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm11 thermb11 vdd vss comparator
xc12 i2p i2n tp5 tn5 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm12 thermb12 vdd vss comparator
xc13 i2p i2n tp6 tn6 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm13 thermb13 vdd vss comparator
xc14 i2p i2n tp7 tn7 i2on i2onb tapon taponb azi azo strobeb vcmi vbp vbl therm14 thermb14 vdd vss comparator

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
