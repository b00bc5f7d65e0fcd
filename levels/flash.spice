* flash quantizer
* Comparator k decides I2 against a threshold of (k - 7) x 25 mV differential,
* taken from the ladder taps 0.6 V +- (k - 7) x 12.5 mV.
.subckt flash i2p i2n tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm clk
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 vdd vss

* clock driver
* The comparators evaluate on a low clkb, so one shared inverter serves all 15.
xclkn clkb clk vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 15 tails, resets and the dummies, about 1.4 pF with the route
xclkp clkb clk vdd vdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u   $ twice the NMOS for balanced edges
cw_clkb clkb vss 20f   $ estimated route along the flash

* kickback dummies
* The input pairs draw their channel charge from their gates as clkb falls. A
* dummy with source and drain on clkb gives that charge back, at 0.48 of an input
* device for every input gate on its node (m = 15 on I2, m = 2 on each tap). One
* dummy a node rather than one a gate keeps each comparator at 21 devices and the
* flash at 334.
xkb_i2p clkb i2p clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=15   $ 0.48 of xm1, left the in-circuit trip points within 3 mV
xkb_i2n clkb i2n clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=15   $ matches xkb_i2p
xkb_tp1 clkb tp1 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2   $ two comparator gates on every tap
xkb_tp2 clkb tp2 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_tp3 clkb tp3 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_tp4 clkb tp4 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_tp5 clkb tp5 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_tp6 clkb tp6 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_tp7 clkb tp7 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_tn1 clkb tn1 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_tn2 clkb tn2 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_tn3 clkb tn3 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_tn4 clkb tn4 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_tn5 clkb tn5 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_tn6 clkb tn6 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_tn7 clkb tn7 clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2
xkb_vcm clkb vcm clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u m=2   $ both tap inputs of comparator 7

* comparators
xc0 i2p i2n tn7 tp7 clkb therm0 thermb0 vdd vss comparator
xc1 i2p i2n tn6 tp6 clkb therm1 thermb1 vdd vss comparator
xc2 i2p i2n tn5 tp5 clkb therm2 thermb2 vdd vss comparator
xc3 i2p i2n tn4 tp4 clkb therm3 thermb3 vdd vss comparator
xc4 i2p i2n tn3 tp3 clkb therm4 thermb4 vdd vss comparator
xc5 i2p i2n tn2 tp2 clkb therm5 thermb5 vdd vss comparator
xc6 i2p i2n tn1 tp1 clkb therm6 thermb6 vdd vss comparator
xc7 i2p i2n vcm vcm clkb therm7 thermb7 vdd vss comparator
xc8 i2p i2n tp1 tn1 clkb therm8 thermb8 vdd vss comparator
xc9 i2p i2n tp2 tn2 clkb therm9 thermb9 vdd vss comparator
xc10 i2p i2n tp3 tn3 clkb therm10 thermb10 vdd vss comparator
xc11 i2p i2n tp4 tn4 clkb therm11 thermb11 vdd vss comparator
xc12 i2p i2n tp5 tn5 clkb therm12 thermb12 vdd vss comparator
xc13 i2p i2n tp6 tn6 clkb therm13 thermb13 vdd vss comparator
xc14 i2p i2n tp7 tn7 clkb therm14 thermb14 vdd vss comparator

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
