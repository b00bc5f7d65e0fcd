* reference ladder
* Sixty-four equal rppd units of 12.5 mV between the references give the
* fourteen flash taps, vcm and vcmi. Every unit is its own instance so that
* each draws its own mismatch.
.subckt ladder vrefp vrefn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi vss

* resistor string
xr1 s1 vrefn vss rppd w=2u l=2.15u   $ 312.5 Ohm unit, 40 uA string current at 0.8 V
xr2 s2 s1 vss rppd w=2u l=2.15u
xr3 s3 s2 vss rppd w=2u l=2.15u
xr4 s4 s3 vss rppd w=2u l=2.15u
xr5 s5 s4 vss rppd w=2u l=2.15u
xr6 s6 s5 vss rppd w=2u l=2.15u
xr7 s7 s6 vss rppd w=2u l=2.15u
xr8 vcmi s7 vss rppd w=2u l=2.15u
xr9 s9 vcmi vss rppd w=2u l=2.15u
xr10 s10 s9 vss rppd w=2u l=2.15u
xr11 s11 s10 vss rppd w=2u l=2.15u
xr12 s12 s11 vss rppd w=2u l=2.15u
xr13 s13 s12 vss rppd w=2u l=2.15u
xr14 s14 s13 vss rppd w=2u l=2.15u
xr15 s15 s14 vss rppd w=2u l=2.15u
xr16 s16 s15 vss rppd w=2u l=2.15u
xr17 s17 s16 vss rppd w=2u l=2.15u
xr18 s18 s17 vss rppd w=2u l=2.15u
xr19 s19 s18 vss rppd w=2u l=2.15u
xr20 s20 s19 vss rppd w=2u l=2.15u
xr21 s21 s20 vss rppd w=2u l=2.15u
xr22 s22 s21 vss rppd w=2u l=2.15u
xr23 s23 s22 vss rppd w=2u l=2.15u
xr24 s24 s23 vss rppd w=2u l=2.15u
xr25 tn7 s24 vss rppd w=2u l=2.15u
xr26 tn6 tn7 vss rppd w=2u l=2.15u
xr27 tn5 tn6 vss rppd w=2u l=2.15u
xr28 tn4 tn5 vss rppd w=2u l=2.15u
xr29 tn3 tn4 vss rppd w=2u l=2.15u
xr30 tn2 tn3 vss rppd w=2u l=2.15u
xr31 tn1 tn2 vss rppd w=2u l=2.15u
xr32 vcm tn1 vss rppd w=2u l=2.15u
xr33 tp1 vcm vss rppd w=2u l=2.15u
xr34 tp2 tp1 vss rppd w=2u l=2.15u
xr35 tp3 tp2 vss rppd w=2u l=2.15u
xr36 tp4 tp3 vss rppd w=2u l=2.15u
xr37 tp5 tp4 vss rppd w=2u l=2.15u
xr38 tp6 tp5 vss rppd w=2u l=2.15u
xr39 tp7 tp6 vss rppd w=2u l=2.15u
xr40 s40 tp7 vss rppd w=2u l=2.15u
xr41 s41 s40 vss rppd w=2u l=2.15u
xr42 s42 s41 vss rppd w=2u l=2.15u
xr43 s43 s42 vss rppd w=2u l=2.15u
xr44 s44 s43 vss rppd w=2u l=2.15u
xr45 s45 s44 vss rppd w=2u l=2.15u
xr46 s46 s45 vss rppd w=2u l=2.15u
xr47 s47 s46 vss rppd w=2u l=2.15u
xr48 s48 s47 vss rppd w=2u l=2.15u
xr49 s49 s48 vss rppd w=2u l=2.15u
xr50 s50 s49 vss rppd w=2u l=2.15u
xr51 s51 s50 vss rppd w=2u l=2.15u
xr52 s52 s51 vss rppd w=2u l=2.15u
xr53 s53 s52 vss rppd w=2u l=2.15u
xr54 s54 s53 vss rppd w=2u l=2.15u
xr55 s55 s54 vss rppd w=2u l=2.15u
xr56 s56 s55 vss rppd w=2u l=2.15u
xr57 s57 s56 vss rppd w=2u l=2.15u
xr58 s58 s57 vss rppd w=2u l=2.15u
xr59 s59 s58 vss rppd w=2u l=2.15u
xr60 s60 s59 vss rppd w=2u l=2.15u
xr61 s61 s60 vss rppd w=2u l=2.15u
xr62 s62 s61 vss rppd w=2u l=2.15u
xr63 s63 s62 vss rppd w=2u l=2.15u
xr64 vrefp s63 vss rppd w=2u l=2.15u

* tap decoupling
xcp1 tp1 vss cap_cmim w=18.2u l=18.2u   $ 0.5 pF per tap absorbs the comparator kickback
xcn1 tn1 vss cap_cmim w=18.2u l=18.2u
xcp2 tp2 vss cap_cmim w=18.2u l=18.2u
xcn2 tn2 vss cap_cmim w=18.2u l=18.2u
xcp3 tp3 vss cap_cmim w=18.2u l=18.2u
xcn3 tn3 vss cap_cmim w=18.2u l=18.2u
xcp4 tp4 vss cap_cmim w=18.2u l=18.2u
xcn4 tn4 vss cap_cmim w=18.2u l=18.2u
xcp5 tp5 vss cap_cmim w=18.2u l=18.2u
xcn5 tn5 vss cap_cmim w=18.2u l=18.2u
xcp6 tp6 vss cap_cmim w=18.2u l=18.2u
xcn6 tn6 vss cap_cmim w=18.2u l=18.2u
xcp7 tp7 vss cap_cmim w=18.2u l=18.2u
xcn7 tn7 vss cap_cmim w=18.2u l=18.2u
xcvcm vcm vss cap_cmim w=36.46u l=36.46u    $ 2 pF, vcm feeds every reset and zero switch
xcvcmi vcmi vss cap_cmim w=36.46u l=36.46u  $ 2 pF, vcmi takes the top-plate charge each phase 1

* wiring
cw_vcm vcm vss 100f    $ estimated route to both integrators
cw_vcmi vcmi vss 100f  $ estimated route to the top-plate switches
.ends ladder
