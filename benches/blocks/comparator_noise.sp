flash comparator decision noise
* Comparator 14 of the flash held in its deciding state: the input capacitors
* on I2, both clamps open, the latch in reset. Three small-signal runs give what
* the decision noise is built from: the gain from I2 to the stage input and to
* the latch input, the capacitance on each clamped node, and the gain stages'
* own noise at the latch input. The clamped nodes keep their DC level through
* 1 TOhm, whose noise lies below the 1 MHz start of every run.

.include levels/flash.spice

* supply and bias
vdd vdd 0 {vdd}
ibias_src vdd ibias 10u
xbias ibias ib1 ib2 vdd 0 bias

* flash drive held in phase 1 after the handover, for the gain-stage and latch biases
vphi1 phi1 0 {vdd}
vphi1b phi1b 0 0
vphi1d phi1d 0 {vdd}
vphi2 phi2 0 0
vphi1h phi1h_in 0 {vdd}
xdrive ibias phi1 phi1b phi1d phi2 phi1h_in vbp vbl di2on di2onb dtapon dtaponb dazi dazo dstrobeb vdd 0 flash_drive

* switch states while the comparator decides
vi2on i2on 0 {vdd}
vi2onb i2onb 0 0
vtapon tapon 0 0
vtaponb taponb 0 {vdd}
vaz az 0 0
vstrobeb strobeb 0 {vdd}

* I2 at the +175 mV threshold, its taps and vcmi
vi2 i2 0 dc 0 ac 1
ei2p i2p 0 vol='0.6875 + v(i2)/2'
ei2n i2n 0 vol='0.5125 - v(i2)/2'
vrp rp 0 0.6875
vrn rn 0 0.5125
vcmi vcmi 0 0.3

* comparator with its wire and logic loads
xc14 i2p i2n rp rn i2on i2onb tapon taponb az az strobeb vcmi vbp vbl q qb vdd 0 comparator
cq q 0 10f
cqb qb 0 2f

* DC paths of the clamped nodes
rkp xc14.gp vcmi 1T
rkn xc14.gn vcmi 1T
rlp xc14.lp vbl 1T
rln xc14.ln vbl 1T

* current probes of the clamped nodes, off in the gain and noise runs
iprobe_g xc14.gp 0 dc 0 ac 0
iprobe_l xc14.lp 0 dc 0 ac 0

.control
set num_threads=1

* gain from I2 to the stage input and to the latch input at 1 MHz
ac lin 1 1meg 1meg
let stage_gain = abs(v(xc14.gp) - v(xc14.gn))
let latch_gain = abs(v(xc14.lp) - v(xc14.ln))
echo "stage_gain = $&stage_gain"
echo "latch_gain = $&latch_gain"

* capacitance on each clamped node, from its impedance at 1 MHz
alter vi2 ac = 0
alter iprobe_g ac = 1
ac lin 1 1meg 1meg
let stage_node_f = 1/(2*pi*1e6*abs(v(xc14.gp)))
echo "stage_node_f = $&stage_node_f"
alter iprobe_g ac = 0
alter iprobe_l ac = 1
ac lin 1 1meg 1meg
let latch_node_f = 1/(2*pi*1e6*abs(v(xc14.lp)))
echo "latch_node_f = $&latch_node_f"
alter iprobe_l ac = 0
alter vi2 ac = 1

* gain stages' noise at the latch input from 1 MHz to 100 GHz
noise v(xc14.lp, xc14.ln) vi2 dec 20 1meg 100g
let stage_noise_v2 = onoise_total^2
echo "stage_noise_v2 = $&stage_noise_v2"

* simulator cost
rusage time totiter traniter tranpoints
.endc

.end
