* flash quantizer
* Comparator k decides I2 against a threshold of (k - 7) x 25 mV differential,
* taken from the ladder taps 0.6 V +- (k - 7) x 12.5 mV.
.subckt flash i2p i2n tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm clk
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 vdd vss

* comparators
xc0 i2p i2n tn7 tp7 clk therm0 thermb0 vdd vss comparator
xc1 i2p i2n tn6 tp6 clk therm1 thermb1 vdd vss comparator
xc2 i2p i2n tn5 tp5 clk therm2 thermb2 vdd vss comparator
xc3 i2p i2n tn4 tp4 clk therm3 thermb3 vdd vss comparator
xc4 i2p i2n tn3 tp3 clk therm4 thermb4 vdd vss comparator
xc5 i2p i2n tn2 tp2 clk therm5 thermb5 vdd vss comparator
xc6 i2p i2n tn1 tp1 clk therm6 thermb6 vdd vss comparator
xc7 i2p i2n vcm vcm clk therm7 thermb7 vdd vss comparator
xc8 i2p i2n tp1 tn1 clk therm8 thermb8 vdd vss comparator
xc9 i2p i2n tp2 tn2 clk therm9 thermb9 vdd vss comparator
xc10 i2p i2n tp3 tn3 clk therm10 thermb10 vdd vss comparator
xc11 i2p i2n tp4 tn4 clk therm11 thermb11 vdd vss comparator
xc12 i2p i2n tp5 tn5 clk therm12 thermb12 vdd vss comparator
xc13 i2p i2n tp6 tn6 clk therm13 thermb13 vdd vss comparator
xc14 i2p i2n tp7 tn7 clk therm14 thermb14 vdd vss comparator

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
