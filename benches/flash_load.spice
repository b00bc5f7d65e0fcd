* flash load for the start-up bench
* The parts of the flash that load I2, the taps and vcmi or switch onto them:
* in each comparator the switches, the input capacitors and clamps and the
* first gain stage, whose gates load the capacitors, and in the drive the bias,
* the I2 and tap connection and the input clamp drive. The second stage, the
* coupling capacitors, the output clamps, the latches and the strobe sit
* behind them and are left out. The devices are copies of the cells'.

.subckt comparator_front ip in rp rn i2on i2onb tapon taponb azi vcmi vbp vdd vss

* input switches to I2
xs1pn ip i2on op vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs1pp ip i2onb op vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs1nn in i2on on vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs1np in i2onb on vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input switches to the taps
xs2pn rp tapon op vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2pp rp taponb op vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2nn rn tapon on vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2np rn taponb on vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input capacitors and clamps
xcip op gp cap_cmim w=5.16u l=5.16u
xcin on gn cap_cmim w=5.16u l=5.16u
xazp gp azi vcmi vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xazn gn azi vcmi vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* first gain stage
xpt ptail vbp vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpa d1p gp ptail vdd sg13_lv_pmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpb d1n gn ptail vdd sg13_lv_pmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xr1p d1p vss vss rppd w=0.5u l=100u
xr1n d1n vss vss rppd w=0.5u l=100u

* wiring
cw_op op vss 1f
cw_on on vss 1f
.ends comparator_front

.subckt front_drive ibias phi1d phi2 phi1h_in vbp i2on i2onb tapon taponb azi vdd vss

* handover phase buffer
xhn1 h1 phi1h_in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhp1 h1 phi1h_in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhn2 phi1h h1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhp2 phi1h h1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhn3 phi1hb phi1h vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhp3 phi1hb phi1h vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_phi1h phi1h vss 5f
cw_phi1hb phi1hb vss 5f

* gain stage bias
xbn vbp ibias vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xbp vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcbp vbp vdd cap_cmim w=18.2u l=18.2u

* I2 connection
xsrn1 i2on phi1h vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrn2 i2on i2onb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrp1 s1 phi1h vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsrp2 i2on i2onb s1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsrn3 i2onb phi2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrn4 i2onb i2on vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrp3 s2 phi2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsrp4 i2onb i2on s2 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
ci2on i2on vss 5f
ci2onb i2onb vdd 5f

* tap connection
xtpn1 taponb phi1d tn1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtpn2 tn1 i2onb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtpp1 taponb phi1d vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtpp2 taponb i2onb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtpn3 tapon taponb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtpp3 tapon taponb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input clamps
xazin1 azi phi1hb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xazin2 azi i2on vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xazip1 sa1 phi1hb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xazip2 azi i2on sa1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wiring
cw_i2on i2on vss 20f
cw_i2onb i2onb vss 20f
cw_tapon tapon vss 20f
cw_taponb taponb vss 20f
cw_azi azi vss 20f
.ends front_drive

.subckt flash_load i2p i2n tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi ibias
+ phi1 phi1b phi1d phi2 phi1h_in
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 vdd vss

* bias and handover
xdrive ibias phi1d phi2 phi1h_in vbp i2on i2onb tapon taponb azi vdd vss front_drive
cw_ibias ibias vss 20f

* comparator fronts
xc0 i2p i2n tn7 tp7 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc1 i2p i2n tn6 tp6 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc2 i2p i2n tn5 tp5 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc3 i2p i2n tn4 tp4 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc4 i2p i2n tn3 tp3 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc5 i2p i2n tn2 tp2 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc6 i2p i2n tn1 tp1 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc7 i2p i2n vcm vcm i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc8 i2p i2n tp1 tn1 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc9 i2p i2n tp2 tn2 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc10 i2p i2n tp3 tn3 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc11 i2p i2n tp4 tn4 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc12 i2p i2n tp5 tn5 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc13 i2p i2n tp6 tn6 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front
xc14 i2p i2n tp7 tn7 i2on i2onb tapon taponb azi vcmi vbp vdd vss comparator_front

* outputs
* No latch drives them, so each is held low through 2 kOhm.
rt0 therm0 vss 2k
rt1 therm1 vss 2k
rt2 therm2 vss 2k
rt3 therm3 vss 2k
rt4 therm4 vss 2k
rt5 therm5 vss 2k
rt6 therm6 vss 2k
rt7 therm7 vss 2k
rt8 therm8 vss 2k
rt9 therm9 vss 2k
rt10 therm10 vss 2k
rt11 therm11 vss 2k
rt12 therm12 vss 2k
rt13 therm13 vss 2k
rt14 therm14 vss 2k
.ends flash_load
