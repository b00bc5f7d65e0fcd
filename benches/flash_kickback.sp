flash trip points on the second integrator output

.include levels/flash.spice
.param tclk=125n iib=20u

* supplies, references and ladder
vsup vdd 0 {vdd}
vrefp_src vrefp_s 0 1.0
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 0.2
rrefn vrefn_s vrefn 10
xladder vrefp vrefn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm vcmi 0 ladder

* bench phases and their buffers
vphi1 phi1_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 59.8n {tclk})
rphi1 phi1_s phi1_in 50
vphi1d phi1d_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 60.8n {tclk})
rphi1d phi1d_s phi1d_in 50
vphi2 phi2_s 0 pulse(0 {vdd} 67.5n 0.2n 0.2n 59.8n {tclk})
rphi2 phi2_s phi2_in 50
vphi2d phi2d_s 0 pulse(0 {vdd} 67.5n 0.2n 0.2n 60.8n {tclk})
rphi2d phi2d_s phi2d_in 50
xclocks phi1_in phi1d_in phi2_in phi2d_in phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 clocks

* OTA2 in its phase 1 network, holding I2 on CI2
iib ib 0 {iib}
rib ib 0 20meg
xota inp inn i2p i2n cmfb vbcm ib vdd 0 ota
xcmfb i2p i2n cmfb vcm vbcm vdd 0 0 vdd vdd 0 cmfb
vcf cmhold 0 dc 0.4
rcf cmhold cmfb 1g
xcip i2p inn cap_cmim w=25.767u l=25.767u
xcin i2n inp cap_cmim w=25.767u l=25.767u
xstp tpp 0 inp 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xscp tpp vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xstn tpn 0 inn 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xscn tpn vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcwip inp 0 cap_cmim w=4.419u l=4.419u
xcwin inn 0 cap_cmim w=4.419u l=4.419u
xcwop i2p 0 cap_cmim w=5.720u l=5.720u
xcwon i2n 0 cap_cmim w=5.720u l=5.720u

* DC paths, as in the loop bench, slow against the 9 us record
vshp i2p fbp dc 0.3
vshn i2n fbn dc 0.3
rfp fbp inn 1g
rfn fbn inp 1g
rbp inp srcp 5.882e+09
rbn inn srcn 5.882e+09
vsrcp srcp 0 dc 0.3
vsrcn srcn 0 dc 0.3

* I2 staircase
* 100 fF into each virtual ground moves I2 by a tenth of the source step. The
* steps fall in phase 2, so every decision sees a settled level one step higher.
vinjp injp_s 0 pwl(0 0.6 95n 0.8000 97n 0.8100 220n 0.8100 222n 0.8200 345n 0.8200 347n 0.8300 470n 0.8300 472n 0.8400 595n 0.8400 597n 0.8500 720n 0.8500 722n 0.8600 845n 0.8600 847n 0.8700 970n 0.8700 972n 0.8800 1095n 0.8800 1097n 0.8900 1220n 0.8900 1222n 0.9000 1345n 0.9000 1347n 0.9100 1470n 0.9100 1472n 0.9200 1595n 0.9200 1597n 0.9300 1720n 0.9300 1722n 0.9400 1845n 0.9400 1847n 0.9500 1970n 0.9500 1972n 0.9600 2095n 0.9600 2097n 0.9700 2220n 0.9700 2222n 0.9800 2345n 0.9800 2347n 0.9900 2470n 0.9900 2472n 1.0000 2595n 1.0000 2597n 1.0100 2720n 1.0100 2722n 1.0200 2845n 1.0200 2847n 1.0300 2970n 1.0300 2972n 1.0400 3095n 1.0400 3097n 1.0500 3220n 1.0500 3222n 1.0600 3345n 1.0600 3347n 1.0700 3470n 1.0700 3472n 1.0800 3595n 1.0800 3597n 1.0900 3720n 1.0900 3722n 1.1000 3845n 1.1000 3847n 1.1100 3970n 1.1100 3972n 1.1200 4095n 1.1200 4097n 1.1300 4220n 1.1300 4222n 1.1400 4345n 1.1400 4347n 1.1500 4470n 1.1500 4472n 1.1600 4595n 1.1600 4597n 1.1700 4720n 1.1700 4722n 1.1800 4845n 1.1800 4847n 1.1900 4970n 1.1900 4972n 1.2000 5095n 1.2000 5097n 1.2100 5220n 1.2100 5222n 1.2200 5345n 1.2200 5347n 1.2300 5470n 1.2300 5472n 1.2400 5595n 1.2400 5597n 1.2500 5720n 1.2500 5722n 1.2600 5845n 1.2600 5847n 1.2700 5970n 1.2700 5972n 1.2800 6095n 1.2800 6097n 1.2900 6220n 1.2900 6222n 1.3000 6345n 1.3000 6347n 1.3100 6470n 1.3100 6472n 1.3200 6595n 1.3200 6597n 1.3300 6720n 1.3300 6722n 1.3400 6845n 1.3400 6847n 1.3500 6970n 1.3500 6972n 1.3600 7095n 1.3600 7097n 1.3700 7220n 1.3700 7222n 1.3800 7345n 1.3800 7347n 1.3900 7470n 1.3900 7472n 1.4000 7595n 1.4000 7597n 1.4100 7720n 1.4100 7722n 1.4200 7845n 1.4200 7847n 1.4300 7970n 1.4300 7972n 1.4400 8095n 1.4400 8097n 1.4500 8220n 1.4500 8222n 1.4600 8345n 1.4600 8347n 1.4700 8470n 1.4700 8472n 1.4800 8595n 1.4800 8597n 1.4900 8720n 1.4900 8722n 1.5000)
vinjn injn_s 0 pwl(0 0.6 95n 0.4000 97n 0.3900 220n 0.3900 222n 0.3800 345n 0.3800 347n 0.3700 470n 0.3700 472n 0.3600 595n 0.3600 597n 0.3500 720n 0.3500 722n 0.3400 845n 0.3400 847n 0.3300 970n 0.3300 972n 0.3200 1095n 0.3200 1097n 0.3100 1220n 0.3100 1222n 0.3000 1345n 0.3000 1347n 0.2900 1470n 0.2900 1472n 0.2800 1595n 0.2800 1597n 0.2700 1720n 0.2700 1722n 0.2600 1845n 0.2600 1847n 0.2500 1970n 0.2500 1972n 0.2400 2095n 0.2400 2097n 0.2300 2220n 0.2300 2222n 0.2200 2345n 0.2200 2347n 0.2100 2470n 0.2100 2472n 0.2000 2595n 0.2000 2597n 0.1900 2720n 0.1900 2722n 0.1800 2845n 0.1800 2847n 0.1700 2970n 0.1700 2972n 0.1600 3095n 0.1600 3097n 0.1500 3220n 0.1500 3222n 0.1400 3345n 0.1400 3347n 0.1300 3470n 0.1300 3472n 0.1200 3595n 0.1200 3597n 0.1100 3720n 0.1100 3722n 0.1000 3845n 0.1000 3847n 0.0900 3970n 0.0900 3972n 0.0800 4095n 0.0800 4097n 0.0700 4220n 0.0700 4222n 0.0600 4345n 0.0600 4347n 0.0500 4470n 0.0500 4472n 0.0400 4595n 0.0400 4597n 0.0300 4720n 0.0300 4722n 0.0200 4845n 0.0200 4847n 0.0100 4970n 0.0100 4972n 0.0000 5095n 0.0000 5097n -0.0100 5220n -0.0100 5222n -0.0200 5345n -0.0200 5347n -0.0300 5470n -0.0300 5472n -0.0400 5595n -0.0400 5597n -0.0500 5720n -0.0500 5722n -0.0600 5845n -0.0600 5847n -0.0700 5970n -0.0700 5972n -0.0800 6095n -0.0800 6097n -0.0900 6220n -0.0900 6222n -0.1000 6345n -0.1000 6347n -0.1100 6470n -0.1100 6472n -0.1200 6595n -0.1200 6597n -0.1300 6720n -0.1300 6722n -0.1400 6845n -0.1400 6847n -0.1500 6970n -0.1500 6972n -0.1600 7095n -0.1600 7097n -0.1700 7220n -0.1700 7222n -0.1800 7345n -0.1800 7347n -0.1900 7470n -0.1900 7472n -0.2000 7595n -0.2000 7597n -0.2100 7720n -0.2100 7722n -0.2200 7845n -0.2200 7847n -0.2300 7970n -0.2300 7972n -0.2400 8095n -0.2400 8097n -0.2500 8220n -0.2500 8222n -0.2600 8345n -0.2600 8347n -0.2700 8470n -0.2700 8472n -0.2800 8595n -0.2800 8597n -0.2900 8720n -0.2900 8722n -0.3000)
rinjp injp_s injp 1k
rinjn injn_s injn 1k
xcjp injp inp cap_cmim w=8.112u l=8.112u   $ 100 fF
xcjn injn inn cap_cmim w=8.112u l=8.112u

* flash on the ladder taps
xflash i2p i2n tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vcm phi1
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 vdd 0 flash

.option noopiter gminsteps=0
.tran 0.1n 8880n 0 1n

.control
set noaskquit
set num_threads=1

* centre the output common mode by bisection on the held control voltage
set lo = 0.05
set hi = 0.95
repeat 22
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vcf dc = $mid
  op
  if (v(i2p) + v(i2n))/2 > 0.6
    set lo = $mid
  else
    set hi = $mid
  end
end
alter vcf dc = $lo
let cm_op = (v(i2p) + v(i2n))/2
echo "held common mode $&cm_op V"
run

* I2 before each decision and the codes after it
let i2 = vector(71)
let t9 = vector(71)
let t10 = vector(71)
let t11 = vector(71)
let k = 0
repeat 71
  let rise = 5e-9 + k*125e-9
  let before = rise - 1e-9
  let after = rise + 40e-9
  meas tran ip find v(i2p) at=$&before
  meas tran in find v(i2n) at=$&before
  let i2[k] = ip - in
  meas tran q9 find v(therm9) at=$&after
  let t9[k] = q9
  meas tran q10 find v(therm10) at=$&after
  let t10[k] = q10
  meas tran q11 find v(therm11) at=$&after
  let t11[k] = q11
  let k = k + 1
end
meas tran supply find v(vdd) at=1n

* trip point of each comparator, midway between the last low and first high decision
let k = 1
let found = 0
repeat 70
  if (found = 0) and (t9[k] > supply/2) and (t9[k-1] < supply/2)
    let trip9_mv = (i2[k] + i2[k-1])/2*1e3
    let found = 1
  end
  let k = k + 1
end
if found = 1
  echo "trip9_mv = $&trip9_mv"
end
let k = 1
let found = 0
repeat 70
  if (found = 0) and (t10[k] > supply/2) and (t10[k-1] < supply/2)
    let trip10_mv = (i2[k] + i2[k-1])/2*1e3
    let found = 1
  end
  let k = k + 1
end
if found = 1
  echo "trip10_mv = $&trip10_mv"
end
let k = 1
let found = 0
repeat 70
  if (found = 0) and (t11[k] > supply/2) and (t11[k-1] < supply/2)
    let trip11_mv = (i2[k] + i2[k-1])/2*1e3
    let found = 1
  end
  let k = k + 1
end
if found = 1
  echo "trip11_mv = $&trip11_mv"
end
let i2_first_mv = i2[0]*1e3
let i2_last_mv = i2[70]*1e3
print i2_first_mv i2_last_mv

* simulator cost
rusage time totiter traniter tranpoints
.endc

.end
