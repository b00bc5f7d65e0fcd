flash trip points on the second integrator
* The second integrator and the flash run as in the loop, from their own
* clock buffers, with DAC2 held at code 8. One transient runs the whole
* search: the driver (model/blocks/flash_trip.py) pauses it 115 ns after every phase 1
* rise, reads I2 before the rise and the decisions of the rise, and sets
* the I1 source for the next clock, whose phase 2 moves I2 to the next
* level it tests. The comparators decide on every phase 1 rise and kick I2 and the
* ladder taps as in the loop. The driver then writes the whole record and
* checks its own readings against it: I2 1 ns before each rise and the
* decisions 40 ns after it. This deck has no control section, since the
* driver gives every command.

.include levels/integrator2.spice
.include levels/flash.spice

* supply, references and bias
* The ramp has a corner every 1 ns, as in the whole-circuit harness.
vsup vdd_src 0 pwl(0 0 1n {0.02*vdd} 2n {0.04*vdd} 3n {0.06*vdd} 4n {0.08*vdd} 5n {0.1*vdd}
+ 6n {0.12*vdd} 7n {0.14*vdd} 8n {0.16*vdd} 9n {0.18*vdd} 10n {0.2*vdd} 11n {0.22*vdd}
+ 12n {0.24*vdd} 13n {0.26*vdd} 14n {0.28*vdd} 15n {0.3*vdd} 16n {0.32*vdd} 17n {0.34*vdd}
+ 18n {0.36*vdd} 19n {0.38*vdd} 20n {0.4*vdd} 21n {0.42*vdd} 22n {0.44*vdd} 23n {0.46*vdd}
+ 24n {0.48*vdd} 25n {0.5*vdd} 26n {0.52*vdd} 27n {0.54*vdd} 28n {0.56*vdd} 29n {0.58*vdd}
+ 30n {0.6*vdd} 31n {0.62*vdd} 32n {0.64*vdd} 33n {0.66*vdd} 34n {0.68*vdd} 35n {0.7*vdd}
+ 36n {0.72*vdd} 37n {0.74*vdd} 38n {0.76*vdd} 39n {0.78*vdd} 40n {0.8*vdd} 41n {0.82*vdd}
+ 42n {0.84*vdd} 43n {0.86*vdd} 44n {0.88*vdd} 45n {0.9*vdd} 46n {0.92*vdd} 47n {0.94*vdd}
+ 48n {0.96*vdd} 49n {0.98*vdd} 50n {1*vdd})
rsup vdd_src vdd 0.5
* Supply capacitance of the blocks that this run leaves out (the first integrator,
* DAC1, the logic), assumed at 20 pF, not extracted. With only the flash's own wells
* on vdd, the search at tt sample 1 on the netlist of the clean-clone run of 7af6513
* stopped on "timestep too small" at node vdd 1.4 ns after rise 100 on its first try,
* and on each retry; with 20 pF it ran to its end.
cdec vdd 0 20p
vrefp_src vrefp_s 0 pwl(0 0 50n 1.0)
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 pwl(0 0 50n 0.2)
rrefn vrefn_s vrefn 10
vbias_sup vbias_s 0 pwl(0 0 50n {vdd})
ibias_src vbias_s ibias 10u
rbias vbias_s ibias 10Meg
xbias ibias ib1 ib2 vdd 0 bias
xladder vrefp vrefn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi 0 ladder

* bench phases and their buffers
vphi1 phi1_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 59.8n 125n)
rphi1 phi1_s phi1_in 50
vphi1d phi1d_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 60.8n 125n)
rphi1d phi1d_s phi1d_in 50
vphi2 phi2_s 0 pulse(0 {vdd} 67.5n 0.2n 0.2n 59.8n 125n)
rphi2 phi2_s phi2_in 50
vphi2d phi2d_s 0 pulse(0 {vdd} 67.5n 0.2n 0.2n 60.8n 125n)
rphi2d phi2d_s phi2d_in 50
vphi1h phi1h_s 0 pulse(0 {vdd} 15n 0.2n 0.2n 29.8n 125n)
rphi1h phi1h_s phi1h_in 50
xclocks phi1_in phi1d_in phi2_in phi2d_in phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 clocks

* I1 levels set by the driver in phase 2, each change through a 2 ns RC, as the
* 2 ns edges of the staircase that the rounds ran; DAC2 at code 8
vi1p i1p_src 0 dc 0.6
rei1p i1p_src i1p_s 1k
cei1p i1p_s 0 2p
vi1n i1n_src 0 dc 0.6
rei1n i1n_src i1n_s 1k
cei1n i1n_s 0 2p
ri1p i1p_s i1p 100
ri1n i1n_s i1n 100
vlow low_s 0 0
rlow low_s low 2k
vhigh high_s 0 pwl(0 0 50n {vdd})
rhigh high_s high 2k

* second integrator and flash
xint2 i1p i1n vrefp vrefn vcm vcmi i2p i2n low low low high
+ ib2 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 integrator2
xflash i2p i2n tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi ibias
+ phi1 phi1b phi1d phi2 phi1h_in
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 vdd 0 flash

.ic v(xint2.vgp)=0.3 v(xint2.vgn)=0.3
* At trtol 7 a clock took 170 time points against 297 at trtol 1, and every trip
* bracket at tt overlapped the one of the trtol 1 sweep in 5 mV steps. With the
* default abstol and vntol, trtol 7 stopped on "timestep too small" during the
* supply ramp at ss_hot and in two tt samples. abstol 1e-10 and vntol 1e-5 ran
* them all, with the same decisions and I2 levels within 0.03 mV of trtol 1.
.option reltol=1e-3 trtol=7 abstol=1e-10 vntol=1e-5

