* whole-modulator harness
* Supply, references, bias, clocks, reset and the modulator with its output
* loads. The deck that includes it adds the input sources inp_s and inn_s.

.include levels/modulator_core.spice
.include levels/integrator1.spice
.include levels/integrator2.spice
.include levels/flash.spice
.include rtl/allocation_bridge.spice

.param tclk=125n
.param first_rise=5n
.csparam tclk={tclk}
.csparam first_rise={first_rise}

* supply and references through their source impedance, ramped over 50 ns
* because a step from zero stopped trapezoidal integration at ss_hot
* The supply ramp has a corner every 1 ns, because with the offset-storage flash
* a step of 3.6 ns across a plain ramp stopped the run at ss_cold at 26.1 ns, and
* with a corner every 5 ns it stopped at ff_cold at 22.1 ns.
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
vrefp_src vrefp_s 0 pwl(0 0 50n 1.0)
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 pwl(0 0 50n 0.2)
rrefn vrefn_s vrefn 10

* bias current with a 10 MOhm source resistance
vbias_sup vbias_s 0 pwl(0 0 50n {vdd})
ibias_src vbias_s ibias 10u
rbias vbias_s ibias 10Meg

* four non-overlapping phases and the flash handover, 0.2 ns edges, 50 Ohm drivers
vphi1 phi1_s 0 pulse(0 {vdd} {first_rise} 0.2n 0.2n 59.8n {tclk})
rphi1 phi1_s phi1_in 50
vphi1d phi1d_s 0 pulse(0 {vdd} {first_rise} 0.2n 0.2n 60.8n {tclk})
rphi1d phi1d_s phi1d_in 50
vphi2 phi2_s 0 pulse(0 {vdd} {first_rise + 62.5n} 0.2n 0.2n 59.8n {tclk})
rphi2 phi2_s phi2_in 50
vphi2d phi2d_s 0 pulse(0 {vdd} {first_rise + 62.5n} 0.2n 0.2n 60.8n {tclk})
rphi2d phi2d_s phi2d_in 50
vphi1h phi1h_s 0 pulse(0 {vdd} {first_rise + 10n} 0.2n 0.2n 29.8n {tclk})
rphi1h phi1h_s phi1h_in 50

* reset released at 60 ns, chopper enabled with the supply, test pins low
* The deck sets dwa_mode to 1 for data-weighted rotation, held through reset.
vrst rst_s 0 pwl(0 0 60n 0 60.2n {vdd})
rrst rst_s rst_n 1k
vchop_en chop_en_s 0 pwl(0 0 50n {vdd})
rchop_en chop_en_s chop_en 1k
vtest test_s 0 0
rfreeze test_s freeze 1k
rps2 test_s ptr_set2 1k
rps1 test_s ptr_set1 1k
rps0 test_s ptr_set0 1k
vdwa_en dwa_en_s 0 pwl(0 0 50n {vdd*dwa_mode})
rdwa_en dwa_en_s dwa_en 1k

* device under test
xcore inp inn vrefp vrefn ibias phi1_in phi1d_in phi2_in phi2d_in phi1h_in
+ rst_n freeze chop_en dwa_en ptr_set2 ptr_set1 ptr_set0 code3 code2 code1 code0 ptr2 ptr1 ptr0 vdd 0 modulator_core

* output loads
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cptr2 ptr2 0 10f
cptr1 ptr1 0 10f
cptr0 ptr0 0 10f

* The run starts from uic with discharged capacitors, because an operating
* point with every switch open has floating nodes that stall the XSPICE op
* loop. The floating virtual grounds start at the OTA input common mode.
* Trapezoidal integration at reltol 1e-3 gave the same 40 codes as gear at
* 1e-4, with I1 within 0.02 mV and I2 within 0.4 mV, at 40 % of its time points.
.ic v(xcore.xint1.vgp)=0.3 v(xcore.xint1.vgn)=0.3 v(xcore.xint2.vgp)=0.3 v(xcore.xint2.vgn)=0.3

* chgtol stays at its default of 10 fC. At 0.1 pC it halved the time points,
* but with the flash's PMOS comparators three of eight 120-clock runs left the
* logic holding a code that its comparator outputs did not give, after which
* the loop stayed saturated (tt: code 7 from clock 3 on).
.option reltol=1e-3

* input source impedance
rinp inp_s inp 100
rinn inn_s inn 100
