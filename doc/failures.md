# Design failures

Each entry is a failure met while the modulator was designed, with its cause and the fix that was made.

## Whole-circuit operating point did not converge

With every phase low at time zero, each switched-capacitor node of both integrators floated, so gmin and source stepping failed and ngspice fell back to a transient operating point. The XSPICE event loop repeated that fallback for every event iteration (16 times), and the run spent minutes before its first time step. The whole-circuit benches now start from `uic` with the floating virtual grounds set by `.ic` to the OTA input common mode.

## Transient took four times its time-step budget

The first whole-circuit runs with the real OTA took 795 time points a clock at `method=gear reltol=1e-4` and about 313 with trapezoidal integration at `reltol=1e-3` (40 clocks at tt, scratch runs of the signoff deck). Almost every point sat within 3 ns of one of the six phase edges. ngspice also lowers trtol from 7 to 1 whenever XSPICE devices are present and ignores `.options trtol`, which is why raising trtol removed under 2 % of the points. `set xtrtol=2` cut a 16-clock run at tt by 20 % with the same codes, I1 within 0.01 mV and I2 within 0.06 mV.

## d_cosim port wider than 32 bits hung ngspice

ngspice's Icarus link handles at most 32 bits a port, and a 35-bit output vector hung the simulator until its time-out. The cosimulation wrapper now has two output vectors, 24 bits for the element controls and 11 bits for bin, code and ptr.

## d_cosim path lost its case

ngspice lower-cases string parameters, so `$ROOT` reached Icarus as `$root`. The sign-off tool substitutes the path before ngspice reads it. A plain ngspice run needs a link named `$root` to the project root in its own folder, which the logic test makes.

## Missing cosimulation object went unnoticed

When the vvp file is missing, d_cosim prints "Unable to open input file" and ngspice still exits 0. The logic test searches the log for that message and fails on it.

## Comparator decisions depended on the previous one

With the NAND SR latch wired straight to the StrongARM outputs, the stored state coupled back into the latch nodes and gave 1.6 mV of hysteresis at tt, so repeated 1 mV decisions failed. The latch-node transistor now sits at the bottom of each NAND's NMOS stack, which leaves at most 0.24 mV at ss_hot.

## Comparator offset above its target

With 1 um by 0.4 um NMOS input devices the trip point has a sigma of 15.9 mV at tt (20 fixed-seed mismatch samples), 0.64 of the 25 mV flash step. The comparator now has PMOS input pairs of 8 um by 0.4 um, which need about a third of the NMOS gate area for the same mismatch, and a sigma of 4.8 mV (`signoff sim signoff/modulator.toml comparator_trip --corner tt --samples 20` on d713a27, schematic). The first PMOS version carried four kickback dummies in each cell and gave 3.9 mV, and 4.9 mV before its dummies were added. Its dummies now sit in the flash, one on each node (kickback entry). Longer latch devices (2 um by 1 um and 4 um by 1 um) had raised the sigma to 8.0 mV. The first PMOS version also failed three of eight whole-circuit DC runs, for a cause that lay in the cosimulation rather than in the comparator (see the entry on lost logic outputs).


## Whole circuit stopped on a time step at ss_hot

Started from discharged capacitors with the supply and references stepped to their full value, trapezoidal integration at ss_hot stopped with "timestep too small" 31 ns into the run. The harness now ramps the supply, both references and the bias supply over the first 50 ns, ahead of the reset release at 60 ns, and the same run then passed 12 clocks at 307 time points a clock.

## Unmeasured codes looked like a record

`vector(120)` in ngspice holds 0, 1, 2, ... rather than zeros, so when every code measure failed after the stopped run the deck printed a record of ascending numbers and a mean code of 71.5. The code vectors now start at zero, and a failed measure is an ngspice error that voids the run.

## Comparator kickback moves I2 as the flash decides

At the phase 1 rise the fifteen NMOS-input comparators moved I2's common mode by 45 mV and its differential value by 5 mV, and the in-circuit trip points sat 8.9 to 16.6 mV outside their thresholds of 50 to 100 mV (flash_kickback at tt). The first PMOS-input flash was far worse, because its large gates took their channel charge from I2 as the clock fell, and code 9 tripped at 164 mV. Dummy transistors at 0.48 of the input size, with source and drain on the comparator clock, give that charge back. Dummies on the signal inputs alone still kicked the ladder taps, and dummies at 0.68 moved the trip points 16 to 21 mV inward. The flash now has one dummy on each of its 17 input nodes, scaled by the number of input gates on the node (m = 15 on I2, m = 2 on each tap), in place of four in each comparator. It puts the trip points of codes 9 to 11 at 51.0, 76.8 and 102.7 mV (`signoff sim signoff/modulator.toml flash_kickback --corner tt` on d713a27, schematic), within the 2.5 mV step of the bench's I2 staircase.


## Plain folded cascode short of the gain row

With the kit's NMOS intrinsic gain of about 20 to 35 at L up to 1 um, a plain folded cascode reached only 54 to 57 dB at ss_hot, even with ideal cascode biases. The NMOS cascodes are now regulated by one-transistor boosters, which gives 64.9 dB (OTA1) and 66.6 dB (OTA2) at ss_hot.

## Wide single finger lost its current

A single sg13_lv finger 60 um wide carried 0.34 uA instead of 32 uA. The OTA keeps every finger at 10 um or less.

## OTA2 phase 1 margin below 60 degrees

Without load capacitance of its own, OTA2 reached 54 degrees in its phase 1 network (beta near 0.9, 0.3 pF), where its crossover is highest. The OTA outputs then carried 0.25 pF each. That capacitor now sits at the integrator level of each OTA, so that a flash with a larger load can take its place at OTA2. The PMOS-input flash does so, and OTA2 without a capacitor of its own reaches 75.4 to 77.4 degrees (`signoff sim signoff/modulator.toml ota2_loop` on d713a27, schematic).

## Start-up common-mode error at ff_cold

The start-up bench read 26.8 mV of common-mode error in clock 40 at ff_cold against the 25 mV bound, while the settled error at the end of each phase was 10.3 mV. Waveforms of the same run showed the peaks on I1 at the phase 1d rise and on I2 at the phase 2 rise. Delaying phase 1d by 1 ns moved the I1 peak with it, and halving sampler2's 12 um input gates took the I1 peak from 28.3 to 19.7 mV (trapezoidal scratch runs), so the cause is the channel and overlap charge of Ca2's sampling gates, which reaches I1 through Ca2 when they turn on. The I2 peak comes from sampler2's phase 2 top-plate gates kicking OTA2's input common mode. The input gates are now 8 um (7.6 kOhm worst, 6.3 time constants in 60 ns) and the top-plate gates 2 um (1.4 kOhm worst), which gives 22.0 mV at ff_cold and at most 21.0 mV elsewhere. With the PMOS-input flash of d713a27 as the 460 fF load the ff_cold figure is 22.2 mV (`signoff sim signoff/modulator.toml startup --corner ff_cold`, schematic).

## Leakage currents counted as 1/f^2 noise

The first .noise estimate of the first integrator gave 406 uV sampled in phase 2 and 293 uV directly in band, most of it from the PSP gate and junction current parts of the OTA input devices and the top-plate switch. In the static network these currents charge a virtual ground whose only DC path is a noiseless 1 GOhm resistor, so .noise integrates them on CI as 1/f^2 from 1 Hz. In the clocked integrator only the charge of one clock counts. The estimate now leaves those parts out of the sums and adds the shot noise of the measured leakage per clock, which is below 1 uV.

## Device totals of the noise summary

The per-device totals that ngspice prints for the kit's OSDI devices in the integrated noise plot are the drain noise part scaled by 1e10, while the parts themselves add up to the circuit total. The estimate sums the parts.

## Pointer stepped twice at every clock

The allocation bridge sensed its inputs with two thresholds, 0.35 and 0.65 of the supply, and passed an unknown state while an edge lay between them. Verilog counts both 0 to x and x to 1 as a rising edge, so the buffered phase 1 edge (0.29 ns, 0.094 ns inside the band) clocked the pointer twice and the rotation used only the even positions. The cosimulation test missed it, because its ideal 0.2 ns edge never got a time point inside the band. The bridge now senses the clock at one threshold at half the supply, and the test is clocked through a 0.30 ns and a 3.0 ns edge, both of which fail with the old bridge.

## Pointer reset released asynchronously

rst_n cleared and released the pointer and the synchronisers directly, so a release near the phase 1 rise could leave the pointer one step off. The pointer's reset is now released through a two-flop synchroniser on phase 1, and the freeze and ptr_set synchronisers are not reset. The Icarus test releases reset at nine offsets around the rise, with and without a freeze held through reset, and the old logic fails 36 of its 300 checks.

## Parameter name taken by a subcircuit

`.param clocks` in the whole-circuit decks collided with the `clocks` subcircuit ("Undefined parameter [clocks]"). The record length is now `clock_count`.

## Logic held codes that its comparators did not give

With chgtol raised to 0.1 pC the whole-circuit runs took half the time points, and a 16-clock check gave the same codes. Over 120 clocks on the PMOS-input flash, three of eight runs then printed clocks whose code was not the number of comparators set. At tt the code stuck at 7 from clock 3 on, and the loop stayed saturated (mean code 7, 300 mV error). d_cosim cannot take back a time step that ngspice abandons, so a comparator edge seen in such a step can leave the logic with a stale input. chgtol is back at its default, and every DC record checks its codes against the comparator outputs (code_dc row). The same flash still failed at the default chgtol while the transient ran at xtrtol 2, which the entry on lost logic outputs explains.


## OTA2 loop bench on the transient fallback

ota2_loop built each network once per injection, and its operating points fell back to a transient at every corner (517 to 1120 s a corner), with a swing-end hold at ss_cold that did not converge. It now builds one network a phase, excites the four injections by alter, finds the operating points by source stepping and gives floating nodes a 10 TOhm path to ground, which shifts its GOhm DC paths by under 0.1 %. With the NMOS-input comparator in the flash, one operating point at tt fell back to a transient. With the PMOS-input comparator every operating point converges directly at all four corners (`signoff sim signoff/modulator.toml ota2_loop` on d713a27). Node sets on the latch nodes of the evaluating comparators did not hold, so in phase 1 they settle at their balance point.

## Planted OTA fault caught without a figure

The first planted OTA fault (cascode gates on the sink bias) was caught because three of its four runs gave no value. Slips of headroom left ff_cold above 55 dB, and a 40 times bias diode gave no values at all. The fault now draws the PMOS cascodes as one minimum-length finger, which measures 41.7 to 49.5 dB at the four corners.

## Whole-circuit run stopped on a time step

With `xtrtol = 2` the 120-clock DC run at tt on the extracted DAC1 stopped at 11.9 us with "timestep too small" (time step 6e-21 s, cause unrecorded), and its record after clock 95 was void. The same run at the other corners and samples finished, but tt sample 2 showed one clock whose code was not the number of comparators set, with the clock and the data inputs of the logic sensed at one threshold. The whole-circuit benches are back at ngspice's trtol of 1, and only the clock keeps the single threshold that the pointer needs. The data inputs keep the band between 0.35 and 0.65 of the supply that the first circuit converted with at every corner.

## Logic outputs lost at rejected time steps

The first PMOS-input flash failed three of eight 120-clock DC runs while the whole-circuit transient ran at xtrtol 2 with every logic input sensed at one threshold (ff_cold stuck at mean code 2.6, a tt sample at 11.6). A 16-clock scratch run of the ff_cold deck with that flash and those two settings failed in the same way from clock 1, with a code error in each of its 15 clocks. Its waveforms showed correct comparators (in clock 1, I2 at 75 mV and 13 comparators set, each output settled within 1.8 ns of the clock and inside the 0.35 to 0.65 band for at most 0.15 ns). The logic outputs that ngspice saw matched no state of the logic, though. code3 and bin3 stayed low, so the code read 5, and element 0 had p0 and n0 high at once. These are the outputs that change when the count passes from 7 to 8 as the comparators resolve one after another. d_cosim cannot take back a time step that ngspice rejects, which is the likely way an output event was dropped while Icarus kept its new state and never sent it again. The count then stayed at 8 or above, so code3 was never repaired, and the loop fed back the code less 8 and ran to low codes. The tt sample at mean code 11.6 with every code matching its comparators fits the same loss on an element control, which the code_dc row does not check.

The harness has since returned to ngspice's trtol of 1 and senses the data inputs between 0.35 and 0.65 of the supply. On these settings the same flash gave no code error in 16 clocks at ff_cold and in 30 clocks at tt samples 1 and 2 (scratch runs of the signoff decks). Each of the two settings alone (xtrtol 2 with the band, or trtol 1 with one threshold) also gave no code error in those 16 clocks at ff_cold, so only their combination is shown to drop events. The PMOS-input flash is back in the circuit, and with it the 120-clock DC runs at all four corners and tt samples 1 to 4 gave no code or pointer error and at most 3.1 mV of DC error (`signoff sim signoff/modulator.toml modulator_dc` on d713a27 with the extracted DAC1, samples 3 and 4 from the same decks run by ngspice).

## Whole-circuit transient over its CPU budget

At ngspice's trtol of 1 the 120-clock DC run takes 30 to 34 CPU minutes against about 12 planned. A 16-clock run at tt (311 accepted time points a clock, 217 s) spends 185 s in device evaluation, 8.2 ms for each of its 22440 Newton iterations, so the PSP evaluation of the 764 MOSFETs sets the cost, and 270 of the 311 points fall within 3 ns of the phase edges. Three attempts are recorded, each on that 16-clock run. Looser step control halves the points (`xtrtol = 7`: 174 a clock) but broke runs: at `xtrtol = 7` the Icarus shim reported a time reversal, because d_cosim shortens an ngspice step that overruns its 1 ns output delay and the step is then redone behind the logic's own time. A d_cosim delay of 10 ns, longer than the largest step of 5 ns, removed that (no time reversal, the same codes, 177 points a clock), but `xtrtol = 4` and `xtrtol = 7` with chgtol at 0.1 pC then stopped on "timestep too small" within the first 8 clocks, each at a comparator decision just after a phase 1 rise. Gear integration took 398 points a clock, the 35 bridge resistors as plain resistors and 0.5 ns bridge edges changed nothing. The transient therefore stays at trtol 1 with the 1 ns delay, and the saving has to come from fewer devices.

A fourth attempt ran every whole-circuit transient of the sign-off run at `xtrtol = 7` with the 10 ns d_cosim delay. In the clean-clone run of 35991a1 the DC runs at the four corners and three of the four tt samples, and the sine run, took 175 to 192 points a clock with every code, pointer and element check at 0 and the DC errors of the trtol 1 runs, but the DC run of the third tt sample stopped on "timestep too small" 24 ns into the supply ramp. With abstol at 1e-10 A and vntol at 1e-5 V, as in the flash trip rounds, a 30-clock run of that sample's deck passed the ramp with its checks at 0 (195 points a clock), but in the clean-clone run of 038dc55 with both settings the DC runs at tt and ss_cold stopped on a time step instead, at 4.0 us and 38 ns. The stops at xtrtol 7 therefore move from run to run rather than follow one setting, and the tolerances were taken out again. A whole-circuit deck that stops on a time step at xtrtol 7 is now run again by the bench command at ngspice's trtol of 1, which has finished every whole-circuit run so far, and that run's record stands.

## Flash trip windows missed the in-circuit thresholds

The first flash trip block run, on the NMOS-input flash, swept I2 in 2 mV steps within 6 mV of each nominal threshold, on OTA2 in the static phase 1 network of the kickback bench. Every comparator but the middle one decided the same way across its window, because in that network the trip points sat 30 to 62 mV outside their thresholds: the network leaves out the 0.25 pF output capacitors that the second integrator carries, so the kickback moved I2 far more than in the loop. The block run now runs the second integrator itself (OTA2 with its output capacitors and CMFB, sampler2 and DAC2) from an I1 source and sweeps I2 across the whole range in 5 mV steps. With the NMOS-input flash the fifteen trip points then lay at -211 to +211 mV at tt for thresholds of -175 to +175 mV, a quantizer step of about 30 mV rather than 25 mV. The model takes the trip points as they are measured.

## Element-control check counted right clocks as wrong

The first element-control check in the whole-circuit record counted 16 of 19 clocks as wrong on a deck of sources that drove every control right (`tests/test_record_checks.py`). Its loop variable was named `e`, which ngspice's control language also knows as a constant; renamed, the count fell to 8. Echoing each clock's words then showed the cause of the rest: the sampled words, read by `meas ... find at=` between two time points, differed from whole numbers by about 3e-14, so `ne` called them different. The check now counts a clock when any word is more than 0.5 from its expected value, and the same deck gives 0 with every control right and exactly the planted count for a flipped bit, swapped p and n, reversed elements and a pointer that turns the other way.

## Element recovery limited by the input noise

The first element recovery weighted each record with a full-length sinc3 and missed 0.02 % at tt (0.0224 %) and ff_cold (0.0292 %); with the model's noise off the same records missed by 0.0008 %, so noise sets the miss. A sinc3 of the full record leaves 1.65 times the white-noise power of a plain mean. The window is now flat with raised-cosine ends of one eighth of the record each (1.10 times a plain mean; with the noise off the worst miss is 0.00007 % at tt and 0.0008 % at ff_cold, as with the sinc3); over six seeds of the three sets at tt the rms miss fell from 0.0073 % to 0.0064 %, and the bench gives 0.0185 % at tt and 0.0245 % at ff_cold. Solving 3 to 31 overlapping Hann-shaped parts of each record together, weighted by their noise, gave 0.0063 to 0.0065 % rms at tt and was not kept. The records' codes show why the usage stays poorly conditioned: at +0.15 V the loop does not stay on code 9 but falls into 10, 8, 10, 8 runs (a period-2 pattern whose quantization error of +-1/4 LSB the double integrator sustains), which use two elements at once. Were every record on codes 8 to 10 alone with the same shares, the smallest singular value would be the share of clocks on code 9; the records hold 18 to 82 % of their clocks on code 9, and the smallest singular values are 0.37 to 0.48 at tt and ff_cold. The OTA noise is 86 uV of the 90 uV in-band estimate at ff_cold, and of its low-frequency part the flicker noise of the input pair makes 55 uV and of the folding-node sinks 33 uV. In the model the ff_cold miss falls below 0.02 % only when the OTA noise falls from 86 to about 65 uV, which needs about four times the input-pair area and twice the sink area, a change of the OTA that both integrators use. (Figures from the model on the tt and ff_cold block runs, `signoff sim signoff/modulator.toml calibration --corner tt` and `--corner ff_cold` with the procedure of acdf1d4; the seed sweeps and the noise scaling were scratch runs of the same model.)

## Element recovery on records with 1/f noise

With the OTA's flicker noise drawn as 1/f noise, continuous over the eight records of a device with 1 ms gaps, the element recovery misses its 0.02 % row by two to three times: 0.0492 % at tt, 0.0564 % at ss_hot, 0.0423 % at ss_cold and 0.0443 % at ff_cold (model bench in the clean-clone run of 3e1745e, model). The former figures of 0.015 to 0.025 % came from a model that spread the OTA's in-band noise as white noise over every clock, so a 16384-clock record mean carried almost none of it. The flicker coefficient K of 1.4 to 2.5e-10 V^2 (int1_noise) moves each record mean by tens of microvolts, which a least-squares solve of eight records cannot average out. This fourth attempt also moved the records from +0.15 V, the code 9 level, to +0.175 V between the code 9 and code 10 levels, and gave each of the eight injected sets its own noise seeds. At the four corners the smallest singular value is now 0.49 to 0.56 for every set (0.55 to 0.62 at the first two samples) and the ss_cold refusal is gone, but at two of the four tt mismatch samples the procedure refuses every set (smallest singular values 0.294 to 0.297 and 0.221 to 0.224), because the sample's own trip points change the loop's code mix. In the ideal loop with random trip-point errors of 6 mV sigma the smallest singular value fell to 0.25 at +0.175 V and to 0.41 at +0.2 V in 12 draws without noise, but to 0.14 and 0.18 in one draw with white noise, so no single level avoids the refusals (scratch runs of the model). The remaining miss is set by the OTA's flicker noise, which the chopped first integrator moves to 4 MHz, and the refusals by the comparator offsets, which the comparator's next step reduces.

## Flash trip sweep over its CPU budget

The flash trip block run swept I2 across every threshold in 5 mV steps, one step a clock, 109 clocks at trtol 1, and took 12 to 16 CPU minutes a corner. It now brackets each trip point in rounds of short transients, each aimed by the rounds before. Two warm-up clocks a round were too few, because the CMFB of the second integrator takes its error down slowly from start-up (0.50 V at clock 2, 0.597 V by clock 9, about 0.7 of the error a clock), which moved the first decisions by more than 25 mV, so every round waits eight clocks and checks that the common mode has settled. Setting I2 and the CMFB nodes by `.ic` to shorten the warm-up discharged the sense capacitors and left the common mode at 0.29 V, and was not kept. A jump of I2 from zero to a round's first level moved that trip point 3.6 mV, so the warm-up ramps I2. At ss_cold the first search did not converge in six rounds, because the bench's own step offset differs from the loop fit by 0.6 to 1.5 mV a clock, and the trip points sit up to 25 mV inside their thresholds. Later rounds now correct the step and level errors of the one before and aim along a gain-and-offset line through every bracket. At tt the new search takes two rounds and about 3.5 CPU minutes, and its fifteen trip points agree with the old sweep within 3.7 mV. With the flash on I2 in the loop-filter run the block runs of one corner still come to about 6.5 CPU minutes at tt and about 9 at ss_cold, against 5 planned.

## Flash trip rounds stopped on a time step

The flash trip deck at trtol 7 with the default abstol and vntol stopped on "timestep too small" about 26 ns into the supply ramp at ss_hot and in two of the four tt samples, with ngspice naming the node vdd. At abstol 1e-10 and vntol 1e-5 every failing round ran, and at ss_hot and tt its decisions matched those of trtol 1 and of the first setting, with I2 levels within 0.03 mV. Gear integration also ran them, 40 % slower.

## Loop-filter run with a settling step inside one time step

At ss_cold the loop-filter run raised "the settling tail is not monotonic", because I1 fell through both 1 % and 0.1 % of its step within one time step. Each crossing is now placed on the logarithm of the error between the two points around it.

## DAC2 fault stopped the model bench

With the fit residual of the loop-filter run bounded to 1 mV, the planted DAC2 fault (four units in place of eight on the p side of the MSB) left a residual of 3.9 mV at ss_cold, so the model bench stopped instead of printing a figure, and a run that stops catches no fault. The fault now aims at a short bench of its own, dac2_weights, which measures each bit's capacitance on each side by AC and finds the faulty bit 42 % off its binary weight against a 0.2 % row.

## OTA noise below 1 kHz in the static noise network

The int1_noise band run integrates the phase 2 network's noise from 1 Hz. Below about 500 Hz the network's 1 GOhm DC path across CI1, which the clocked loop does not have, changes how the OTA's flicker noise reaches the output: at ff_cold f S(f) climbs from 150e-12 above 1 kHz to 1060e-12 at 1 Hz, and at the ss corners it falls instead. Raising the path to 10 GOhm moved the rise. The white and flicker split is therefore fitted from 1 kHz to 2 MHz, and the figure that the model draws (ota_flicker_k) does not carry the artefact. ota_noise_uv still integrates it and is reported only.

## Whole-circuit record lines not shown

ngspice prints a vector in an `echo` line with its quotes, so a filter on lines that begin with "clock codes" found none, and the DC bench never showed its clock codes and pointers. The shared transistor-run step strips the quotes before it matches.

## Chopper toggled while the virtual grounds recovered

The first chopper took chop straight from the logic, so its quads toggled 10 ns after the phase 1 rise in the whole-circuit transient (the d_cosim delay) and about 1 ns after it in silicon. A transient of both integrators with every element at zero and one mismatch sample (scratch decks, schematic DAC1) left a residual offset of 1.86 mV at tt and 5.97 mV at ss_hot, against 0.2 to 0.7 mV planned, and the same offset appeared without mismatch. Each toggle moves the OTA input capacitance from one virtual ground to the other, and 10 ns after the rise the virtual grounds still recover from the kick of Ca2 and the top-plate switches, so part of that kick is left on CI1 with the same sign at every clock. The chopper now takes chop through a master latch open in phase 2 and a slave latch open from the phase 2 fall to the phase 2d fall, so the quads toggle in the gap before phase 1, where the virtual grounds are settled from the integration. The same decks then gave -0.002 mV at tt and -0.009 mV at ss_hot, and I1 stepped by 0.59 mV and 0.46 mV at each toggle.

## Chopper latch toggled every other clock

The first latched chopper opened its slave whenever both phases were low and cleared its master while chop was low, so that a static bench had one operating point. The clear took the master low as soon as chop fell in phase 1, and the slave passed that in the gap after phase 1, so the quads returned to straight every other clock and the residual offset came out at -1.24 mV, the unchopped offset with its sign turned. The slave now opens only from the phase 2 fall to the phase 2d fall, which that gap does not contain.

## Chopper latches slowed the static operating points

With the latches in the chopper, each operating point of ota1_loop needed true gmin and source stepping (74 times in one run at tt), and the bench took about five times as long. The static benches now set the chopper's logic nodes with `.nodeset` to their held-straight levels, which removes every stepping and gives the same gains and margins.

## OTA1 white noise did not fall with its load

Raising OTA1's load from 0.25 to 1 pF alone took its sampled white noise only from 38.8 to 35.9 uV at ss_hot (int1_noise, schematic), and an input pair of 160 um sized for flicker raised it. The sampled noise is set mostly by the noise gain (Cs + Cp + Cin)/Cs rather than by kT/C of the load. The pair is now 70 um, the sinks are long and carry less gm than the pair, the CMFB devices carry about 10 uA instead of 23 uA, and the load is 1.25 pF, which gave 27.4 uV at ss_hot without the chopper.

## OTA1 phase margin lost in the output quad

With wide cascodes and a 0.5 pF, then 1 pF load, OTA1's phase margin in ota1_loop fell to 24 and then 37.6 degrees at ss_cold. The output quad's on-resistance is 8.3 kOhm at 0.6 V at ss_cold, because both devices of each gate are close to cut-off there, and it makes a pole with the OTA's output node. The cascodes are now narrow, the pair smaller and the boosters at 10 uA, which gives 68.2 degrees with the 1.25 pF load.

## OTA1 headroom adjustments

A 5 um PMOS cascode bias diode left the loads 14 mV below saturation at ss_hot, and a booster of 10/1 um at 5 uA put the folding node at 0.222 V, 25 to 29 mV above the sinks' saturation. The diode is 2 um wide and the boosters carry 10 uA, which leaves the PMOS cascode 27 mV and the NMOS cascode 57 mV in saturation at the -3 dBFS swing ends at ss_hot.

## OTA1 offset above its row

The ota1_offset row (sigma of 20 mismatch samples at tt, at most 1.5 mV) gave 1.83 mV on the first OTA1, whose sinks carried more gm than the input pair. The redesigned OTA1 gives 0.87 mV.

## Model bench lost a function in an edit

An edit of `benches/model.py` removed `mismatch_suppression`, and the model bench stopped with a NameError after its block runs. `tests/test_model_bench.py` now runs the bench's main on a short ideal loop and checks that it prints every figure.

## Planted chopper fault too slow to run at every corner

A patch that gave the output quad the crossed enables where the straight ones belong turned ota1_loop's networks into positive feedback, and ota1_pm caught it (-97.9 degrees at tt). Every operating point then needed gmin and source stepping, and the run at tt took more than 6.5 CPU minutes against about 1, so the fault would have cost about 30 CPU minutes at the four corners. The planted chopper fault is now in chop's generation (chop held when chop_en falls instead of returning low), which the logic bench catches with 187 failed checks.

## Noise fit missed at ss_hot with the chopper in the network

With the chopper held straight in int1_noise, its crossed switches are off, and their channel part is then the shot noise of their leakage current, which the static network integrates on the virtual ground with no DC path. At 125 C it made the OTA share rise as 1/f^2 below 10 kHz, and the W + K/f fit missed the density at 1 kHz by -10 %, so int1_noise, the model bench and the DC bench's block runs stopped at ss_hot and ff_cold (clean-clone run of 6dc40ff). The off switches are now left out with the gate and junction current parts, and the OTA share holds the OTA and the straight switches, which the fit meets at every corner on the same run's files.

## Block run stopped on a time step at a mismatch sample

The loop-filter block run of the third tt sample stopped on "timestep too small" 28 ns into the supply ramp (clean-clone run of 6dc40ff), as that sample's whole-circuit runs had done at 22 ns. A block deck that stops on a time step now runs once more in its folder with its first step of 0.01 ns instead of 0.1 ns, which passes the ramp on that sample (scratch run of the first 300 ns), and a whole-circuit run is tried at xtrtol 7 with a first step of 0.1 ns before it falls back to trtol 1.

## Start-up common mode at ss_cold with the redesigned OTA1

With the redesigned OTA1, startup gave 32.7 mV at ss_cold against 25 mV (clean-clone runs of 6dc40ff and 28adc73), and the first integrator's common mode still sat 28.5 mV off at the end of clock 40, against 19.9 mV with the first OTA1.

Cause: a static error of the CMFB's reference, not its dynamics. With the outputs held at 0.6 V and the cmfb node swept (scratch operating-point runs of OTA1 alone), the gate voltage that balances a folding node lay 9.3, 3.5, 27.1 and 11.7 mV below vbcm at tt, ss_hot, ss_cold and ff_cold. The switched-capacitor CMFB settles cmfb at vbcm, so the output common mode sits off by the same amount. At 1.08 V and -40 C the tail has 0.24 V and the loads 0.13 V across them, against 0.66 V on the mirrors that set vbn and vbcm, so the sources give 7 uA less than the sinks' copies assume. The controlled sinks carried 10 of about 100 uA, and had to drop from 12.8 to 7.8 uA, 27 mV of gate. The same runs at 20 tt mismatch samples gave a sigma of 13.6 mV, because a current error of either side lands on that small share.

Fix: vbcm now comes from a replica of one folding node at a quarter of its currents: a tail copy feeding a pair copy on the OTA's own inputs, a load copy through a cascode copy, two sink fingers at vbn and one controlled finger as the diode. A quarter-scale controlled copy with narrower fingers (1.25 um) was not used, because a 1.25 um finger needs 17 to 22 mV more gate than a 5 um one at the same current density, nor a longer one (5/8 um needs 28 to 36 mV less). The controlled share is 25 uA (4 fingers of xm3c against 8 of xm3), which leaves the sinks' total gm, and so their noise, as it was. The same scratch runs give 4.7, 7.5, 2.2 and 3.4 mV at the four corners, and a sigma of 3.6 mV over 20 samples. The clean-clone run of 1a89611 gives startup 15.3, 15.4, 15.2 and 20.2 mV at tt, ss_hot, ss_cold and ff_cold (schematic), with the first integrator at 7.3 mV at ss_cold and the second integrator setting the ff_cold figure. In the same run ota1_loop at ss_hot is unchanged (gain 72.2 dB, swing-end gain 70.5 dB, pm 82.1 deg, cm_pm 97.1 deg), ota1_offset gives a sigma of 0.59 mV (was 0.56), int1_noise at ff_cold 88.6 uV (was 85.2 uV, white part 33.5 uV), and int1_settle 21.5 to 30.8 ns on the extracted DAC1.

## Operating points of the OTA transfer run failed at ss_cold

With the chopper's logic nodes set by `.nodeset`, the open-loop OTA1 of the ota_transfer block run lost its operating points at ss_cold: gmin and source stepping failed in the bisections, both offsets came out at the same 0.625 mV, and the run stopped (clean-clone run of 6dc40ff). The same deck without the nodesets converges and gives the expected offset and input capacitance, so ota_transfer runs without them. The closed-loop benches keep theirs.

## Flash trip round stopped mid-run at a mismatch sample

In the clean-clone run of 28adc73 the second flash trip round of the third tt sample stopped on "timestep too small" at 1.5 us, after the supply ramp, and the shorter first step did not help, so that sample's model bench gave no figures. The same round deck with gear integration reached its end (scratch run), and a block run that stops on a time step twice is now run a third time with `.option method=gear`. `signoff sim signoff/modulator.toml model --corner tt --samples 3` on 0b7dccb then passed every round of that sample and gave 73.2 dB and 0.0066 %.

## OTA transfer gain read low at ss_hot

With the CMFB share raised to 25 uA, the model's worst SNDR at ss_hot fell from 71.6 to 70.3 dB (clean-clone run of 1a89611), and the ota_transfer block run gave OTA1 a gain of 189 at zero output against 3914 from an AC run at the same operating point. OTA2, which did not change, read 181 there too. The CMFB control was held through 1 GOhm, where ngspice's 1 pA current tolerance allows 1 mV, and in the DC sweep the control settled 0.9 mV below the level that the bisection had found. The open-loop output common mode then rose to 0.86 V and pushed the PMOS cascodes out of saturation around zero output. The hold is now 1 MOhm. A scratch run of the same deck at ss_hot then gives 3913 for OTA1 and 2067 for OTA2 at zero output, with the bell shape of the other corners.

## Sine run stopped on a time step

In the clean-clone run of 1a89611 the sine run stopped on "timestep too small" at 12.9 us of 15 us, 21 CPU minutes in. Its second run, with the 0.1 ns first step, reached its last clock after 24.7 CPU minutes, and the bench ran on its block runs after it, so the sine bench alone took 58 minutes of the run's wall time. The sine run now starts with the 0.1 ns first step and falls back to trtol 1. The block runs of the DC and sine benches run beside their whole-circuit runs, and the model's four independent block runs run side by side.

## Sign-off run over its CPU cap

The clean-clone run of cf68e88 took 414 CPU minutes against the 400-minute cap, where the run of 28adc73 took 339. The OTA1 with its CMFB replica doubled ota1_loop (6.3 to 13.5 minutes, and the planted cascode fault's runs with it), and the same unchanged OTA2 and extracted-DAC1 decks took 1.08 and 1.22 times their earlier CPU, so the machine was slower in that run too. Running block runs side by side cut the wall time but not the CPU time.

The static benches spent most of their time finding operating points. Every operating point of the common-mode and offset bisections failed its first Newton pass of up to 100 iterations and then converged by stepping: 63 of 63 in ota1_loop at tt, and every one of ota_transfer's 57 and int1_noise's 33 at every corner, all by gmin stepping but two of ota_transfer's at ss_hot by source stepping (scratch runs of the decks). Those decks now set `.option noopiter`, which starts each operating point at gmin stepping, and the bisections of ota1_loop, ota2_loop and ota_transfer stop after 16 steps (12 at the swing ends) instead of 22 to 30 and end where the line through the two ends of the bracket crosses the target. ota1_loop at tt then gave 77.1112 dB, 82.118 deg and 96.954 deg as before, and the other corners of both loop benches the clean-clone figures of cf68e88 to their printed 0.1 dB and 0.1 deg (`signoff sim` at every corner). ota_transfer's gains across the swing moved by at most 1.1 % at any corner, and int1_noise's figures did not change in their printed digits. The DC and sine benches no longer run int1_noise, whose figures their silent model never used, and startup runs at the 5 ns largest step of the other transients, which read every corner within 0.01 mV of the 1 ns step (scratch runs).

The clean-clone run of cca374d with these changes took 436 CPU minutes on a slower machine, where the unchanged int1_settle deck took 1.15 times its CPU of the run of cf68e88. ota1_loop fell from 13.5 to 9.5 minutes and startup from 21.6 to 19.0, and the speed reference deck, which later runs can be set against, took 22.3 s. The cap stays on the pending list. In that run the flash trip rounds took 95 minutes, 424 of their 979 clocks spent warming up from power-up, because at every corner and sample but tt the search takes four to six rounds and the last ones serve one to four comparators, and the loop-filter runs took 67.

KLU in place of the default sparse solver took a 12-clock whole-circuit run at tt from 153 to 137 CPU seconds, because it factors the matrix in about half the time. In 120-clock DC runs it stopped on "timestep too small" 10 ps into the run on all three tries at ss_hot and ss_cold and on the first two at ff_cold, and the loop-filter block run at tt stopped on its first two tries (`signoff sim` of modulator_dc at the four corners, ended before the remaining tries finished), so it was not kept.


## Flash trip search in one transient

The rounds of the flash trip search each started their own transient from power-up, so every round spent eight of its clocks warming up, and the last rounds served one to four outer comparators. The search now runs in one transient that the driver pauses once a clock through ngspice's pipe mode, so the warm-up is spent once. Three faults of the first cuts, each in scratch runs of the search on the block records of the clean-clone run of cca374d:

- The first cut paused 1 ns before each phase 1 rise and stepped the I1 source there. At ss_cold the run stopped on "timestep too small" (node vdd) 4.4 ns after a rise on the first try and on the second. The source step fell just before the rise, where the sampling switches close and the comparators kick I2, and the source now changes in phase 2, with the sampling switches open, through a 2 ns RC, as the staircase of the rounds did; I2 before the rise is read at the pause from the record so far. With that change the search at ss_cold ran to its end in both scratch runs and in the sign-off run.
- Paused 90 ns after the rise, a step of I2 of 250 mV between comparators 2 and 12 was still 2.8 mV short of its end at the pause. Each level was aimed from there, so comparator 12 landed at the same level clock after clock, its bracket never narrowed, and the run at tt reached 71 clocks before it was ended. The pause is now at 115 ns, where such a step has settled to about 0.03 mV, and of two comparators alike the search takes the one nearer the level in flight, so I2 no longer swings from end to end each clock.
- The line that aims the outer comparators was first the one through the most brackets nearest the thresholds, as in the rounds. With only the inner comparators bracketed that line kept the gain near 1, and at a gain of 0.87 it aimed comparator 11 15 mV high, which then stepped down a probe step at a time. It is now a least-squares line through the narrow brackets with a weak pull of the gain to 1, and a comparator steps out twice as far each time. In a scratch study of the plan alone on synthetic trip points at gains of 0.87, 1.0 and 1.06 with 2 mV and 6 mV of scatter (24 fixed-seed draws each, a script not kept in the project), the search tested 35 to 37 levels on average at 2 mV and 48 to 50 at 6 mV.

## Loop-filter run without the flash

The flash in the loop-filter run only loaded OTA2, but its 334 MOSFETs made up about half of the run's devices. Without it a scratch run at tt on the netlist of the clean-clone run of cca374d took 120 s of CPU instead of 167 s, and the interstage gain, the offset of I2 and the DAC2 weights moved by at most 20 uV of I2, while the second integrator's time constant fell from 5.27 to 4.09 ns and its slew rate rose from 260 to 566 V/us. Those two are therefore taken in the flash trip run, where OTA2 settles into the flash: one warm-up clock steps I2 by 275 mV, the largest step that the loop-filter run settled (DAC2 to code 2 at tt), and the next clock steps it back.

The common-mode bisections of ota1_loop and ota2_loop now stop after 12 steps (9 at the swing ends) instead of 16 (12), still ending on the line through the bracket. Both benches at tt then gave the figures of the clean-clone run of cca374d to their printed digits but the fourth of a phase margin (82.11818 against 82.11823 deg for OTA1, `signoff sim signoff/modulator.toml ota1_loop ota2_loop --corner tt`). ota_transfer sweeps each OTA in 4 uV steps instead of 2 uV, which in scratch runs at tt and ss_hot moved the gains at the 19 output levels by at most 1.8 % (at tt, 0.2 % at ss_hot) and the clipping range by less than 1 uV, and took the deck at tt from 42 s to 28 s of CPU.

The clean-clone run of 37a38e0 with these changes took 363 CPU minutes (the machine's counters 366) and 3438 s for the whole `.ci/run`, within the 400-minute cap, on a machine whose speed reference deck took 23.3 s against 22.3 s in the run of cca374d. Its 13 flash trip runs took 613 clocks and 46.6 CPU minutes, and its loop-filter runs 27.3. The clean-clone run of 9995a48, after a refactor of the block-run helpers, gave every figure the same and took 349 CPU minutes. The goal of 180 minutes stays on the pending list.

## Second integrator's settling read short at ss_cold

In the clean-clone run of 37a38e0 the flash trip run at ss_cold gave the second integrator a time constant of 2.68 ns and a slew rate of 113 V/us, against 4.7 to 5.9 ns elsewhere. Its record shows why: after the 275 mV warm-up step, I2 still rose 3.1 mV (1.1 % of the step) in the last 9.5 ns of the phase 2 window, on a tail of about 12 ns, and a 22 mV step of the search rose its last 0.4 % on the same tail. The settling fit takes the value at the end of the phase 2 window as the final one, so on a tail that has not ended it places the 1 % and 0.1 % crossings too close together. The former loop-filter run with the flash showed a similar tail at ss_cold (its 271 mV DAC2 step still rose 1.0 mV in its last 9.5 ns in the run of cca374d) and read 4.42 ns. The fitted interstage gain carries the mean unsettled part, since it is fitted to the values at the end of phase 2, so the model's figures do not rest on the time constant; with 2.68 ns the model leaves no settling error of its own at ss_cold. A fit that does not take the last point as settled, or the measured residual at the end of phase 2 in place of a time constant, is still to be built.

## Flash trip points to 0.5 mV

The search now brackets every trip point to 0.5 mV instead of 5 mV. Its scratch runs on the block records and netlists of the clean-clone run of 9995a48 (the search alone, driven by `model/blocks.py` as the model bench drives it) met three faults:

- Each level was first aimed with the mean landing error of the clocks before it. At ss_cold the clocks of the 5 mV search had landed 0.9 mV rms off their aims, mostly because I2 at the pause is still about 1 % of its step short of its end and OTA2's gain changes across the swing, and the first 0.5 mV search there took 125 test clocks. The landing is now fitted on each clock's step, the step's sign, the step before and the level with its square. Replayed on the old records this leaves 0.02 mV rms at tt, ss_hot and tt sample 2 and about 0.2 mV at ss_cold, where a step up lands about 0.35 mV higher than a step down, and the search at ss_cold took 83 test clocks.
- The retry after a time-step stop moved every level 0.3 mV up. Near the end of a search that put the level above the bracket of a comparator clock after clock, and a scratch search at tt with the shift was not resolved in 150 test clocks. The retry now moves each level 0.1 mV up and keeps it inside its bracket.
- A comparator far off the line was reached in steps of 0.5 to 1.5 mV while the line and the scatter still pointed near it (comparator 11 of tt sample 2, 4.7 mV off the line, took 13 tests). Each level is the median of a Gaussian about the line with a tenth of the odds spread evenly over the reach, which keeps the steps growing once past the scatter, but a comparator off the line still costs twice the tests of one near it.

The trip points that the deck gives are not reproducible to the new resolution at its step control. Two searches of the same tt netlist and loop fit at trtol 7 with different level sequences gave trip points up to 1.6 mV apart, each inside its 0.5 mV bracket, and two at trtol 1 agreed within 0.33 mV. At trtol 1 the trip points moved by up to 2.0 mV against those of the search at trtol 7 (comparators 0 and 13), and the three inner ones by less than 0.4 mV, mostly outwards, so trtol 7 reads the flash's span slightly narrow. Forced time points every 20 ps from 0.1 ns before to 1 ns after each rise, at trtol 7, still left the outer trip points up to 1.2 mV from those at trtol 1, so the error is not only in the decision itself. trtol 1 took 1.7 times the CPU a clock (512 s for 62 clocks against 315 s for 64, scratch runs on a shared machine), and over the 13 trip searches of a sign-off run that would add about 60 CPU minutes, which the 400-minute cap cannot take. The block run therefore stays at trtol 7: its brackets are 0.5 mV wide, and its trip points carry 0.3 to 0.5 mV rms of run-to-run step-control error (from the pairs of searches at tt, ss_cold and tt sample 2) and up to 2 mV of bias against trtol 1 at the outer comparators beside them, where 5 mV brackets left up to 2.5 mV (1.4 mV rms) of search error on top of both.

The finer search took 64 clocks at tt, 91 at ss_cold and 113 at tt sample 2 (eight of them warm-up), against 41, 51 and 54 with 5 mV brackets, and 315 s, 431 s and 534 s of CPU against 178 s, 223 s and about 245 s in the clean-clone run.

## Element level difference taken from a fit that did not resolve it

The loop-filter fit gave the difference between an element's +1 and -1 charge from the six clocks that carry elements, with residuals of 11 to 44 uV against about 6 uV a unit, and the model turned it into distortion. The loop-filter run now ends with level clocks: a group of all eight elements at +1 and then at -1, each with the input that the elements give back, so that I1 hardly moves, and the same with every other element, each compared with a zero clock that ends on the same input edge and follows a zero clock. The faults of the first cuts, all in scratch runs on the netlist of commit 221109d:

- With 0.1 ns input edges the I1 step of a phase 2 that held an edge was 10 to 20 uV off the others, one way at reltol 1e-3 and the other way at reltol 1e-4, so the error was numerical. The input now ramps over 10 ns in phase 2, with the input switches open, which took that under 3 uV and the first fit's residual at tt from 12.3 to 8.4 uV.
- A zero clock right after a level clock stepped I1 4.2 uV more at tt after a +1 clock and 1.4 uV less after a -1 clock. Each level clock is therefore compared with a zero clock that follows a zero clock.
- With all eight elements alone the difference came out -0.46 uV an element at tt, with two and four elements -2.1 and -0.9 uV an element, so a step of about 4 uV a pair of level clocks did not scale with the elements. Two groups of eight and four now give the part that grows with the elements, the difference, and the rest apart.
- Two groups alike gave the same steps within 0.04 uV, since the run repeats itself exactly, so their spread is no uncertainty. The uncertainty is the numerical one instead, from the change of the result between reltol 1e-3 and 1e-4.
- Removing the four single-element clocks from the fitted schedule, to pay for the level clocks, raised the second fit's residual at ss_cold from 274 to 700 uV and moved the DAC2 weights by up to 0.7 mV, which the model's error table then showed as 48 uV of DAC2 error. The single-element clocks stay.

## Flash trip run stopped at node vdd

In the clean-clone run of 7af6513 the trip search stopped on "timestep too small" at node vdd, 1.4 to 2.4 ns after a phase 1 rise, three times at tt sample 1 (at rise 100, then at rise 13 with the short first step and shifted levels, then at rise 42 with gear integration), so the model bench gave no figures there, and twice at tt sample 2, in warm-up clock 6 at the same time point, before its gear try ran to its end. The shift of the second try left the warm-up's levels alone, so a stop in the warm-up recurred exactly. The deck's supply reached the flash through 0.5 Ohm with only the flash's and OTA2's own capacitance on it, where the whole circuit hangs the first integrator, DAC1 and the logic on the same node. With 20 pF on vdd the same search at tt sample 1 ran to its end (107 levels, 528 s of CPU) and moved every bracket by at most 0.03 mV against the plain deck's up to its stop, which stopped again at rise 100. The warm-up's levels now move with the shift as well.

## Sign-off run over its CPU cap again

The clean-clone run of b52595a took 440 CPU minutes against the 400-minute cap, where the run of 9995a48 took 349. The flash trip search at 0.5 mV took 97 minutes against 47, and the loop-filter runs with their level clocks 40 against 25. The unchanged startup and int1_settle decks took 19.3 and 15.0 minutes against 15.8 and 14.0, so part of the rise is the machine, though its speed reference deck read 23.8 s against 28.6 s. The cap stays on the pending list, with fewer devices in the whole-circuit transient and fewer clocks in the trip search as the next savings.

## Element test refused at every level

The element test now chooses its level on each device from one short record at a frozen position (the check mode of the procedure), stepping through +0.175, -0.175, +0.275, -0.275, +0.375 and -0.375 V until the smallest singular value of the circulant usage matrix reaches 0.4. Over 200 fixed-seed trip-point draws at the comparator row's 6 mV bound on the tt block record of a model bench run (`signoff sim signoff/modulator.toml model --corner tt --samples 0` on the working tree of 8ecc9a6), the search accepted 197 draws and refused 3 (draws 70, 158 and 188) at every level, against the none of 200 that the element_test_refused row allows. Three attempts, all on that block record:

- Short records of 1088 clocks: 56 draws refused at +0.175 V, 3 at every level.
- Short records of 4160 clocks, to see whether the check's own noise refuses them: the same 3 at every level, so the refused draws are ill-conditioned at every level and not misread.
- The same search with the draws at 3 mV and at 4.5 mV, the comparator's next bound and a step towards it: 1 draw (158) and 2 draws (158, 188) refused at every level.

The refusals come from the comparators' trip-point errors, which leave one code bin narrow at every level of the sequence, and the model's loop refuses more dies at +0.175 V (56 of 200 at 6 mV, 41 at 3 mV) than the ideal-loop studies of the plan (20 % and 3.9 %). The row stays on the pending list until the comparator's redesign. The recovery of every accepted die that error_pct takes (the SNDR row's four draws and the worst-conditioned accepted draw, 90 at +0.175 V with 0.401) stayed within 0.0074 % in the same run.

## OTA1's offset in the loop differs from its static offset

The DC bench now compares the model with the transistors clock by clock at the mismatch samples, and the I1 step across each chopper toggle came out -2622 uV at tt sample 1 and -694 uV at sample 2 in the transistors (straight to crossed), where the model gave +1610 and +1906 uV from OTA1's offset of the OTA transfer block run (+0.796 and +0.942 mV). The step alternated cleanly (65 uV rms scatter a toggle), so the model's step was wrong in sign and size. A scratch integrator at sample 1 with codes 7 and 8 alternating showed OTA1's input between the choppers at -1.303 mV at the end of every phase, straight and crossed alike, and the virtual grounds flipping between +1.30 and -1.31 mV, so the step follows an offset of -1.30 mV. Held in phase 1 with the clocks stopped, the input stayed at -1.303 mV for 6 us, so the offset is static and not a product of the switching.

The cause is in the kit's mismatch sections, which draw each device's parameters from one seeded stream in the order in which the netlist instantiates devices. A deck with one more transistor or resistor before two matched transistors gave them other draws (the second one's draw moved to the first). The OTA transfer deck instantiates OTA1 after the bias cell and its chopper only, where the whole circuit and the loop filter run instantiate it after the clocks, the bias cell, the ladder, dac1_drive and DAC1, so at a mismatch sample the transfer run measures another OTA1 than the circuit's. The loop filter run holds the same devices before both integrators as the whole circuit, and OTA1's input at the end of phase 1 in its quiet clocks read -1.301 and -0.351 mV at samples 1 and 2, which give the whole circuit's steps within 9 and 16 uV. The model now takes OTA1's offset from there, and the DC bench's step comparison at every sample holds the model's step to 0.8 to 1.25 times the transistors' (chop_step). The flash trip run, the DAC1 element run and the OTA transfer run keep their own draws, so at a sample the model's trip points, element capacitances and OTA gain table belong to other draws of the kit's mismatch than the whole circuit's. Each is still a fair draw for the model's own figures, but the DC bench's code-by-code comparison at a sample compares two different flashes.

## Transistors leave the level more often than the model at a sample

At tt sample 1 the DC record spent 22 of 96 clocks two or more codes from code 10, in pairs of code 8 and code 12, where the model from the same states spent 1 with OTA1's transfer offset and 2 with the loop's own offset, whose I1 step then matched the transistors' within 0.03 %. The chopper's step is therefore not the cause. The model's trip points at a sample come from the flash trip run, whose comparators are other draws of the kit's mismatch than the whole circuit's (see above). A scratch copy of the sample 1 DC deck that also read I2 1 ns before every rise bracketed the circuit's own comparators 8 and 9 from its decisions at +37.4 to +37.6 mV and +42.6 to +43.6 mV, where the trip search of the same sample measured +29.8 and +53.0 mV, so the circuit's code 9 bin is about 5.6 mV wide against 23.2 mV in the model, and 36 of the 96 codes differ from what the trip search's flash gives on the circuit's own I2. A code 9 bin that narrow gives the pairs of code 8 and code 12. The DC bench prints both counts at every corner and sample. Until the block runs draw the whole circuit's own devices, the comparison at a sample says nothing about the model's in-band figures, which rest on the model's own trip points and are fair for a die with those trip points.

## int1_settle ran I1 off its swing before the step

The settling bench held every element at zero (code 8) until its step, so the half element ramped I1 by -10 mV a clock. Moved to clock 32, as the bench must step after OTA1's common mode has settled, I1 would have started the step at -0.317 V, outside the -3 dBFS swing. Both integrators now take codes 8, 7, 7 and 8 in turn before the step, so I1 stays within about 15 mV of zero and the step starts within 4 mV of it, and the bench prints I1's common mode at the step (605 to 614 mV over the corners, moving by less than 0.05 mV over the clock before, `signoff sim signoff/dac1.toml int1_settle` at the four corners on the working tree of 8ecc9a6). The step now passes the output quad's worst point, and the settling time at ss_cold rose from 25.5 to 31.0 ns. The bench takes about 600 time points a clock at reltol 1e-4, set by the clock edges, so the 24 added clocks cost 1.6 to 1.8 times its former CPU time; a longer largest step before the step clock saved almost nothing.

## Model started the DC comparison one chopper toggle late

The DC bench started the model from I1 1 ns before the rise of clock 24, after the chopper toggle in the gap, and the model then applied the same toggle again at the start of its first clock, so its I1 started 2k times OTA1's offset off (about 2.6 mV at tt sample 1). The state is now taken 0.5 ns before phase 2 of clock 23 falls, ahead of the toggle. At the corners, where the offset is near zero, the agreement did not change.

## Sign-off run over its CPU cap a third time

The clean-clone run of 92233d3 took 475 CPU minutes and 78.4 minutes of wall time against the 400-minute cap, with the speed reference deck at 23.5 s against 23.8 s in the run of b52595a (440 minutes). The DC bench's block runs and model at the four mismatch samples, which the chopper comparison needs, added about 30 minutes, and int1_settle's step at clock 32, after OTA1's common mode has settled, 16. The DC and sine benches now bracket the trip points to 2 mV, since their silent model compares mean codes and a decimated sine, which took their searches from 54 to 33 test clocks at tt and from 107 to 55 to 71 at the samples and saved about 15 minutes, and the agreement rows stayed met (1.04 mV at most, 51.4 dB). In the int1_settle deck a longer largest step before the step clock saved almost nothing, because the clock edges at reltol 1e-4 set about 600 time points a clock. The cap stays on the pending list, with dac1_drive's gates in the synthesised logic as the next saving.

## Transistors leave the level more often than the model at the cold corners

At ss_cold and ff_cold, where there is no mismatch, the DC record spent 6 and 10 of 96 clocks two or more codes from code 10 against the model's 4 and 0 from the same states (clean-clone run of 92233d3). Scratch copies of the two DC decks on that run's netlists, which also wrote I1, I2 and the comparator outputs, show the cause. The +0.25 V input lies exactly on code 10's level, so the loop holds code 10 while I1 and I2 creep, until I2 passes comparator 10's trip point. The one clock at code 11 then drops I2 by about 48 mV, to within 1 to 2 mV of comparator 8's trip point, and the side on which it lands decides between the codes 11, 9 and the codes 11, 8, 12, 9, whose 8 and 12 are the excursions. Where I2 lands follows the creep. At code 10 the transistors' I1 moved by +60 uV a clock at ss_cold and by about -3 uV at ff_cold, where the model's moved by +125 and +67 uV.

About 30 uV a clock of that difference comes from the chopper's toggles. With the chopper running, I1 fell by 87 uV across the gap and phase 1 at ss_cold (the mean of both toggle directions, so OTA1's offset cancels), and by 58 uV in the same deck with chop_en low, which is how the loop filter run holds it. The rest, about 40 uV a clock at ss_cold (0.2 mV input-referred), is a difference between the code 10 level at I1 near 100 mV and the loop filter fit, whose clocks run near I1 = 0. One DC level does not separate the input gain, the offset and the element level in it.

A creep difference of 70 uV a clock shifts the code 10 level by about 0.35 mV at the input. It changes the counts only because the input sits on a level. The model with offset1 moved by -70 uV gives 12 clocks at ss_cold instead of 4, and with comparator 8 at the circuit's own trip point (24.6 mV, bracketed from its decisions, against 23.3 mV in the 2 mV trip search) it gives 2 at ff_cold instead of 0. On the model bench's block records of the same run, moving offset1 or the input gain by the same 70 uV a clock changed the worst SNDR by at most 0.15 dB at ss_cold and ff_cold (scratch scripts on the model bench's own functions). Over five noise seeds the I2 margin to the overload edges spanned -33.4 to -32.0 mV at ss_cold and -11.6 to -9.3 mV at ff_cold as fitted, and -34.1 to -31.9 and -9.8 to -8.4 mV with the shift (-33.3 to -32.0 and -10.8 to -9.6 mV with +70 uV). The margin is the extreme of I2 over the record and moves by about as much between seeds. The in-band figures and the overload margin are therefore unchanged, and the toggle kick is not drawn in the model. The DC bench now prints, for the transistors and the model, I1's step across the gap and phase 1 (the mean of both toggle directions) and its step in phase 2 of the clocks at code 10.

## Where the sign-off run's CPU time goes

Scratch runs on the netlist of 9e5a41b, one bench at a time on an idle machine whose speed reference deck read 25.7 s (23.5 s in the clean-clone run of 92233d3), with a per-process CPU sampler that is not kept in the project, give the split. `signoff sim signoff/modulator.toml modulator_dc --corner tt --samples 0` took 1158 s in its transistor run and 392 s in its block runs (flash trip search at 2 mV 196 s, loop filter 158 s, OTA transfer 36 s). `signoff sim signoff/modulator.toml model --corner tt --samples 0` took 460 s in its block runs (flash trip search at 0.5 mV 271 s) and 169 s in the model itself, 120 s of it in the element test's 384 records. At that speed the runs that the rows need come to about 420 CPU minutes before the load of a whole sign-off run is added: nine 120-clock whole-circuit records (about 175 minutes), the start-up and int1_settle decks (about 45), seventeen sets of block runs for the model in the model, DC and sine benches at their corners and samples (about 145), the model's own time (about 15) and the AC, offset and flow benches (about 35).

A 12-clock copy of the DC deck at tt (131 s) spent 111 s loading the device matrix, at 4.1 Newton iterations a time point with 15 % of the time points rejected. 165 of its 176 time points a clock lay within 5 ns of the phase edges, where the steps fall to 10 to 60 ps, so the cost follows the devices and the edges. On that copy, KLU in place of the sparse solver stopped on a singular matrix at a ladder resistor node in the first step, bench phase edges of 1 ns in place of 0.2 ns took 11 % fewer time points but saved 2 % of the CPU, and abstol at 10 pA saved 10 % of the Newton iterations. None was kept, since each changes the benches' stimulus or accuracy for at most a tenth of the time. In int1_settle, an `option reltol=1e-4` given at the pause before the step clock was not taken up by resume (its record matched a run at 1e-3 throughout to the last digit), so the deck cannot run its early clocks at a looser tolerance. dac1_drive cannot go into the synthesised logic: its gates open DAC1's reference and zero switches on phase 2 delayed, and the logic reaches the transient through d_cosim 10 ns after its inputs change.

The largest savings left are the DC bench's trip search at the samples, which measures another flash than the circuit's (about 25 minutes), and 1 mV brackets in the model bench's search (about 9). Neither brings the run under 400 minutes, so the cap stays on the pending list with this split. The clean-clone run of 8bd0ac1, whose benches are those of 92233d3 with two more printed figures, took 427 CPU minutes and 68.6 minutes of wall time, though its speed reference deck read 30.8 s before the tests, so the machine's speed moved during the run.

## OTA gain across the swing read off its common mode at the mismatch samples

The model's error table gave OTA gain across the swing and settling 20.6, 24.6, 0.7 and 24.2 uV at tt samples 1 to 4, against 0.5 uV at tt (clean-clone run of 92233d3, and 21.1 uV at sample 1 in the run of 8bd0ac1). The part was large exactly at the samples whose OTAs have an offset: OTA1 at 0.80, 0.94, 0.004 and -0.74 mV, and OTA2 at sample 4. In the ota_transfer block run of those samples OTA1's gain table fell to 47 at zero output (37 at sample 2, 56 at sample 4) with peaks of about 2200 on either side, against a bell of 6600 at tt and at sample 3. The run centred the open-loop output common mode with the input at zero, where an offset of 0.8 mV clips the outputs, and then swept the input about the offset with the common-mode control left where the clipped outputs had put it. The sweep therefore ran off its operating point around zero output. The model took that table as the OTA's gain and drew the dip as distortion, while in the loop the CMFB holds the common mode at every output level.

The run now centres the common mode, finds the offset, and does both again with the input at the offset, and the reader refuses a sweep whose common mode lies more than 20 mV from 0.6 V where the output crosses zero. On the netlists of the run of 8bd0ac1 (scratch runs of the block deck), OTA1's gain at zero output reads 6505 at sample 1 and 6554 at sample 4, with 118 at the swing ends as at tt, OTA2's 3655 and 3629, and the common mode 0.602 and 0.607 V there. With the new tables in sample 1's block record, the error table's part falls from 21.05 to 0.27 uV and the SNDR of the sample's own record at its first noise seed rises from 76.9 to 78.3 dB (model, scratch script on the model bench's functions). The run takes 41 s at a sample, about 12 s more.

## Trip search with every comparator on its own offset

To bring the flash trip search down from 53 to 115 clocks, each comparator took I2 through a controlled source of its own in series, so that every rise could test every comparator near its own trip point while all of them stayed on the shared I2 node, its kickback dummies and the ladder taps. A scratch search at tt on the netlist of the clean-clone run of 8bd0ac1 ended in 17 test clocks after the 8 warm-up clocks and took 97 s of CPU, against 271 s for the search in the flash on an idle machine. Its trip points, however, lay at 0.85 of those of the search in the flash: -148.9 against -175.8 mV for comparator 0 and 148.7 against 176.9 mV for comparator 14, with the middle comparator unchanged (-0.23 against -0.17 mV), so the difference grew with the threshold. In the loop, and in the search in the flash, every comparator's input pair sees the same I2, so near comparator k's trip point all fifteen pairs are unbalanced alike and their channel charge at the clock edge kicks I2 together. With every comparator at its own level the pairs above and below the middle are unbalanced the other way and their kicks cancel on the shared node, which fits a difference that grows with the threshold. This was not traced further. The search in the flash is the one that reproduces the loop, so the offsets were not kept.

## DAC2 weights taken from the loop filter fit

The model took DAC2's four bit weights from the loop filter fit of I2, whose residual reached 411 uV at ss_cold and which carries I2's unsettled tail at the end of phase 2. Against binary weights of their own total, the fitted LSB and second bit stood +0.168 % and +0.017 % off at ss_hot and +0.272 % and -0.275 % off at ss_cold, and the error table booked 8.9 uV for DAC2 at ss_hot and 6.8 uV at ss_cold, while the dac2_weights bench measures DAC2 within 0.0008 % of binary at every corner. The figures of the clean-clone run of 8bd0ac1 below are those quoted for 8ecc9a6 to two digits; that run's records are not kept on this machine.

DAC2's bits are now measured in the model's own block run by the method of the dac2_weights bench (AC through each bit in phase 2), and the loop filter fit takes their proportions and fits only their scale in volts of I2. With the proportions fixed, the second fit's residual is 43.7, 126.4, 307.0 and 29.6 uV at tt, ss_hot, ss_cold and ff_cold, against 43.6, 116.6, 272.5 and 29.3 uV with free weights. The table gives the weights in mV of I2 (scratch block runs on the netlists of the run of 8bd0ac1, the measured proportions times the fitted scale, schematic DAC2), with each bit's distance from binary of the same total.

| Corner | Fitted in the run of 8bd0ac1 (mV) | Off binary (%) | Measured (mV) | Off binary (%) |
|---|---|---|---|---|
| tt | 49.8805, 99.7532, 199.4954, 398.9956 | +0.011, +0.003, -0.002, -0.001 | 49.8743, 99.7490, 199.4982, 398.9956 | 0.0003 at most |
| ss_hot | 49.8002, 99.4506, 198.7715, 397.7303 | +0.168, +0.017, -0.048, -0.001 | 49.7155, 99.4310, 198.8618, 397.7207 | 0.0005 at most |
| ss_cold | 49.8938, 99.2429, 199.0645, 398.1735 | +0.272, -0.275, +0.016, +0.027 | 49.7717, 99.5436, 199.0871, 398.1728 | 0.0003 at most |
| ff_cold | 49.9748, 99.9679, 199.9328, 399.8665 | -0.016, +0.002, +0.001, +0.001 | 49.9834, 99.9667, 199.9338, 399.8658 | 0.0003 at most |

At the mismatch samples the measured bits stand up to 0.53 % off binary on one side and up to 0.30 % for a bit's two sides together (the LSB of sample 3), which the model now draws.

## Element level clocks that remembered the fitted clocks

The group of eight's reference clock followed the fitted clocks, which move I1 by about +-170 mV two clocks earlier, while the group of four's followed level clocks that move it by 200 uV, so any memory of the run longer than one clock reached the +1 less -1 difference. At ss_cold the difference read -1.11 uV an element with twelve level clocks and -0.15 uV with ten, against an uncertainty of 0.265 uV. On a synthetic run whose every step carries 1e-4 of the step two clocks before, the old schedule read +6.0 uV where +2.0 uV was due. Four zero clocks now follow the fitted clocks, and the groups run in the order 8, 4, 4, 8, so that each order gives a solution whose reference clocks follow the same kind of clock. The difference is their mean, and its uncertainty is the spread of the two with the numerical part. The synthetic run now reads +2.0007 and +2.0002 uV in the two orders. In scratch loop filter runs on the netlists of the clean-clone run of 8bd0ac1, the two orders read -0.525 and +0.543 uV at tt (uncertainty 0.596 uV), -0.015 and -0.074 uV at ss_cold, -1.250 and -1.220 uV at ff_cold, which the model still takes, and -0.439 and -0.649 uV at sample 3, which it no longer takes (-1.022 uV before). At tt the same group gave sums 2.1 uV apart at its two places in the run; the mean cancels such an alternation, and the spread carries it into the uncertainty. The 17 added clocks cost 68 s of CPU a loop filter run at tt, about 19 minutes over the seventeen sets of block runs of a sign-off run.

## Traced transistor run stopped without a terminal type

`make run` shows the transistor run's clocks from ngspice's `trace time`, which every transistor run now carries. In a clean-clone `.ci/run` of 5f7a442, whose environment has no TERM, the pytest case of a traced RC deck stopped with ngspice ending on a segmentation fault (exit code -11) at its first time point, and the same deck stopped under `env -i` and with TERM=dumb, while it ran with TERM=xterm. The trace clears the screen through the terminal database. A traced run is now given TERM=xterm, and the RC case runs with TERM set to xterm, unset and dumb.

## Sign-off run over its CPU cap a fourth time, and the DC trip search at the samples left out

The clean-clone run of b75fabc took 412 CPU minutes (409 user and 3 system) and 64.8 minutes of wall time, with the speed reference deck at 29.3 s before the tests. A per-process sampler, not kept in the project, split it: the DC benches' transistor runs 145 minutes, the flash trip searches 87 (51 of them in the model bench at 0.5 mV), the loop filter runs 60, int1_settle 25, the sine bench's transistor run 18 and start-up 15. The level clocks in both orders added about 19 minutes to the loop filter runs, and the OTA transfer run's second centring about 4. Two savings were tried and not kept:

- A flash trip search with every comparator on its own offset took 97 s at tt against 271 s, but read the trip points at 0.85 of the search in the flash (see above).
- int1_settle with its step at clock 16 took 197 and 199 s of CPU at tt and ss_cold against 472 and 478 s at clock 32 in the run of 8bd0ac1 (scratch copies of that run's decks), but OTA1's common mode still moved by 0.29 and 0.86 mV over the clock before the step, against 0.035 and 0.019 mV at clock 32, and the settling time read 25.905 and 30.662 ns against 25.817 and 31.035 ns, more than the 0.1 ns to which the README gives it.

The DC bench at the four mismatch samples now leaves out its flash trip search, which took about 20 minutes in the run of b75fabc. There the model gives only the chopper's I1 step, which is 1 + Cp/CI1 times the change of OTA1's offset and needs no code, so chop_step reads the same (1.00247 at sample 1 in a scratch run of the bench on that run's transistor record, as in the run itself). The code comparison that it drops compared the circuit with another flash, since the trip search's comparators are other draws than the circuit's.

The clean-clone run of cdbe9ac, with that change, took 393 CPU minutes (390 user and 3 system) and 63.0 minutes of wall time, and every figure of its rows was that of the run of b75fabc. Its speed reference deck read 18.3 s before the tests, against 29.3 s there, while the benches that both ran took about the same CPU, so the reference deck before a run does not follow the machine's speed through it. The cap is met by 7 minutes there, but the clean-clone run of 2406d71, which changed only documents and gave every figure the same, took 420 CPU minutes (416 user and 3 system) and 68.5 minutes of wall time with the speed reference deck at 20.1 s, so the cap is not held and stays on the pending list.

## Flash trip search stopped at node vdd again

In the clean-clone runs of b75fabc and cdbe9ac the model bench's flash trip search stopped on "timestep too small" at node vdd at ss_cold, 7.76 us into the run (clock 62 of the search), and at samples 1 and 2 in the supply ramp at 20 to 25 ns, where none had stopped in the run of 8bd0ac1. The deck did not change, but the levels did, since the search aims each step through the loop filter fit's DAC2 MSB and interstage gain, which now take DAC2's measured proportions. The retries carried every search to its end (ss_cold and sample 1 on the second try with a short first step and shifted levels, sample 2 on the third with gear integration), and the stop at ss_cold cost about 5 CPU minutes. The cause at node vdd was not traced further.

## Element test refused tt sample 4 on the repaired measures

In the clean-clone runs of b75fabc and cdbe9ac the level search on tt sample 4's own trip points refused every level, so calibration_mismatch printed 100 % there, where the run of 8bd0ac1 had accepted -0.275 V with a smallest singular value of 0.434. The best level now checks at 0.384 against the 0.4 bound. On that sample's new block record (scratch runs of the model bench's level search), the check at -0.275 V read 0.373 with the old OTA tables put back, 0.373 with the old trip points, and 0.401 with kT/C 2.7 % lower, as before the top-plate wiring was counted. The check of this sample therefore lies within the spread that small changes of the model give its short records about the bound, because the sample's comparators leave its code bins narrow at every level. This is the refusal that element_test_refused counts over 200 draws at the corners, and the three attempts recorded for it (longer check records, draws at 3 and 4.5 mV) stand for this row too. Both rows stay on the pending list, and the comparator at 3 mV is the next step.

## Block runs at a sample drew other devices than the whole circuit

The kit draws each device's mismatch at parse time from one seeded stream, in the order in which ngspice expands the subcircuits, and each kit device takes a fixed share of it whatever its size: a MOSFET as much as 24 agauss calls of a deck, a cap_cmim 2 and an rppd 3 (probed by the drawn delvto of a MOSFET placed after each kind, `tests/test_aligned.py`). The whole circuit places the clocks, the bias, the ladder, both integrators, the flash and the logic's output resistors in that order. The loop filter run placed the bias and the ladder ahead of the clocks, and the flash trip, DAC1 element, DAC2 and OTA transfer runs placed their blocks at other places in the stream, so at a sample only the loop filter run's first integrator was the circuit's own draw. Reading the drawn parameters back by name showed it at once: the unaligned flash trip deck at tt sample 1 drew 2234 parameters unlike the whole circuit, the first its clock buffer's delvto (+25.0 mV against +8.6 mV).

Every block deck is now generated at run time from the circuit's netlist (`model/blocks/aligned.py`). Its instances come in the whole circuit's order, and each circuit device that it leaves out is replaced in place by a grounded resistor whose value takes as many agauss calls as the device's share, so it draws as the device does and simulates as nothing. At a sample the drawn parameters of every device of every deck (delvto, factuo, w and l of a MOSFET, the scale of a cap_cmim, the three draws of an rppd) are compared exactly with a parse of the whole circuit before any block runs. In a scratch run of the model's block runs on the tt sample 1 netlist of `signoff sim` at aa1d42a, the aligned flash trip search put comparators 8 and 9 at +37.08 and +42.86 mV, a code 9 bin of 5.8 mV, where the circuit's own decisions had bracketed them at +37.4 to +37.6 and +42.6 to +43.6 mV and the unaligned search had measured +29.8 and +53.0 mV. In `signoff sim` of modulator_dc at 33d99cc the DC bench compared codes at the samples again: the clocks two or more codes from code 10 read 22 and 15 at sample 1 and 24 and 12 at sample 3 for the transistors and the model, against 22 and 1 and 24 and 0 before.

The model bench's figures at the samples changed with the devices. In `signoff sim` of model at tt on the tree of 33d99cc with the OTA transfer run's three passes, the level search on the samples' own trip points accepted +0.175 V at samples 3 and 4 (smallest singular values 0.579 and 0.665), -0.175 V at sample 2 (0.417) and +0.275 V at sample 1 (0.409), and calibration_mismatch read 0.0036 to 0.0048 %, so the refusal of sample 4 (see below) was a refusal of a flash that the die does not have.

## OTA transfer run off its common mode with the circuit's own OTA1

With the OTA transfer deck aligned, its OTA1 at tt sample 4 is the circuit's own, whose offset is +1.14 mV, and the DC bench stopped there: the sweep crossed zero at a common mode of 0.545 V, beyond the reader's 20 mV. The deck centres the output common mode at the input of the pass before and then searches the offset, twice. At this sample the first pass centred the common mode with the outputs clipped at zero input, and its offset search then dropped the common mode to 0.29 V as the output left its clip, so it read the offset as 1.02 mV. The second pass centred the common mode at that input, where the outputs still clip, and so left it 55 mV low at the true offset. A third pass centres it at the offset found by the second and gives 0.601 V at the crossing (scratch run of that sample's aligned deck), so the deck now runs three passes, about 10 s of CPU more a run.

## Loop filter run stopped at node vdd after its instances were reordered

The aligned loop filter deck places the clock buffers ahead of the bias and the ladder, as the whole circuit does. At tt sample 1 its first try stopped on "timestep too small" at node vdd 28 ns into the supply ramp, and its second try, with a 0.01 ns first step, ran to its end (`signoff sim` of modulator_dc at 33d99cc, and a scratch run of the model's block runs on the same netlist). The unaligned deck had run at every sample on its first try. Only the order of the instances changed, so the stop comes from the matrix order. The retry costs the 4 s of the first try.

## Element level measure read a static input nonlinearity as a difference

The level clocks' inputs lie symmetric about 0.05 V, not about zero, so a cubic input term adds to a group's sum a part that grows with the square of the group's size, which the solve from groups of eight and four took as an element difference. A synthetic loop filter run with a cubic term of HD3 -100 dBc at -3 dBFS and no element difference read -0.90 uV an element in both orders with no spread, 3.4 uncertainties, so the model took it (`tests/test_element_levels.py`). A group of two elements (0 and 4) now joins each order, and the solve separates the difference, the constant rest and the square part. The numerical part of the difference's uncertainty rises from 0.27 to 1.22 uV, since three groups share the same steps. In scratch loop filter runs on the tt netlist of `signoff sim` at aa1d42a the difference read +2.94 uV with an uncertainty of 1.27 uV at tt, and -5.13 uV with 1.22 uV at ss_cold, where the square part read +0.42 uV against an uncertainty of 0.12 uV. At ss_cold every pair of elements as the group of two summed to 25.6 to 25.7 uV against 19.9 to 20.6 uV for the groups of four and eight, so the part follows the size of a group and not its elements. The model draws no input nonlinearity, so where the square part stands out it takes both levels at their mean.

## Flash trip bracket widened by the record's reading

In the clean-clone run of ea7160e the model bench stopped at ss_cold: comparator 0's bracket came out 0.50007 mV wide in the written record, where the search had closed it at 0.5 mV. The search reads I2 at each pause from the last time point before 1 ns ahead of the rise, and the record reads it by interpolation at exactly that instant, so the two differ by tens of nV while I2 holds. A bracket that the search closed exactly at the resolution could therefore fail the record's check. The search now closes a bracket 1 uV inside the resolution, and the record is still held to the resolution itself. In the clean-clone run of f2e3811 this cost 3 test clocks at tt sample 1 of the model bench and none elsewhere.

## DAC2's random mismatch missing from the model at the corners

DAC2 was perfect in the model at every corner, because the schematic has no mismatch there, while a real die draws each unit at the kit's capacitor sigma (0.222 % for a 20.3 um2 unit). The model now draws every unit of each bit, p and n sides on their own, with fixed seeds beside each of the four trip-point draws, and the error table takes the worst draw's DAC2. In the clean-clone run of f2e3811 DAC2's part read 2.5, 13.2, 33.7 and 12.9 uV at tt, ss_hot, ss_cold and ff_cold, against 0.0 to 0.1 uV before, and the worst SNDR read 75.9 dB at ss_cold and 74.7 dB at ff_cold, against 77.2 and 75.1 dB in the run of cdbe9ac, whose +1 and -1 levels also came from the two-size solve, with ss_hot, the worst corner, at 73.5 dB in both. Over 60 other seeds the ideal loop gave a DAC2 part of 10.2 uV median and 20.1 uV at the 90th percentile, so two of the four fixed draws lie in the upper tail. The sizing run (`python3 -m model.dac2_sizing`) puts one bit's share error that gives DAC2's part its 20 uV budget line at 0.0239 %, and the samples' own DAC2 read 0.0118 to 0.0194 % against the dac2_mismatch row's 0.023 %.

## Comparator at 3 mV: four designs tried, none kept

The comparator row's next bound is 3 mV of trip-point sigma at tt over its 20 fixed-seed samples. The present PMOS-input StrongARM (inputs 8 um by 0.4 um) reads 4.82 mV on those seeds. Its parts were split by running the row's 20 seeds with the mismatch of one group of devices alone (mm_ok = 0 on the rest, the bench's clock drivers' draws off): the signal pair 1.83 mV, the reference pair 1.82 mV, the latch PMOS 1.91 mV, the latch NMOS 0.82 mV, the NOR latch 1.00 mV and the resets 0.36 mV (population sigma). All of them together read 3.49 mV there against 4.70 mV with the drivers' draws on, which moves every device's draw: 20 samples spread that much. The figures below come from scratch runs on working trees after 782c276 (`signoff sim signoff/modulator.toml comparator_trip --corner tt`, `comparator_check`, `flash_kickback --corner C`, `ota2_loop`, `model --corner ss_hot`, `modulator_dc --corner tt`, and the same decks with other cells and seeds), and from the clean-clone runs of 64ea42c and 1316a16, which committed the fourth design; it was taken out again in the commit after them.

1. Double-tail. A first stage of the four PMOS inputs integrating on two nodes that reset low, and a second stage whose latch pulls its outputs down against two PMOS devices that those nodes turn off, with a NAND latch and a second clock inverter in the flash: 22 devices a comparator and two more in the flash. With the present inputs and a tail switch it read 12.3 mV, 6.9 mV of it the latch NMOS, because the nodes rose to the supply in 0.4 ns and the latch decided while their difference was still under 7 mV at 2 mV of input. The gain before the latch decides is (gm/Id) times the nodes' rise over 2, since each node takes a signal and a reference device, about 3 in moderate inversion. With the tail as a current limit (2 um by 0.5 um), inputs of 16 um by 0.5 um and the hold devices at 8 um by 0.25 um it read 2.33 mV over 60 seeds at tt (with inputs of 16 um by 0.4 um 2.50 mV at tt and 2.57 mV at ff_cold), deciding in 3.4, 5.7, 5.5 and 2.1 ns. In the flash the three kickback trip points of flash_kickback at tt fell together near 21 mV: the slow tail moved the pairs' kickback 1 to 3 ns behind the dummies', I2's common mode fell by about 180 mV against the taps' 45 mV, and in weak inversion a common-mode difference of 10 mV between I2 and the taps moves the pairs' currents by about 30 % (exp(10 mV / 35 mV)), which the threshold gain follows. With a switch tail and the same inputs it read 4.2 mV. Not kept.
2. StrongARM grown, 21 devices: inputs 16 um by 0.5 um, latch PMOS 8 um by 0.35 um, latch NMOS 4 um by 0.7 um, tail 16 um. 2.56 mV over 60 seeds of a bench with one more inverter, which deals other draws, but 3.49 mV on the row's own seeds (the inputs alone 2.13 mV, latch PMOS 1.23, latch NMOS 1.05, NOR latch 0.67), deciding in 2.0, 3.7, 4.9 and 1.2 ns. Not kept.
3. StrongARM with inputs of 22 um by 0.55 um (12.1 um2), latch PMOS 8 um by 0.25 um, latch NMOS 4 um by 0.5 um, tail 24 um, the NOR latch's set devices at 2 um and 3 um, and the flash's clock inverter at 20 um and 40 um for about 3.9 pF on clkb. It read 2.58 mV on the row's seeds with 0.9 to 1.1 mV of hysteresis and decided in 1.64, 3.25, 5.32 and 0.94 ns; ota2_loop kept its rows (66.6 dB, 84.0 and 90.0 deg) and the DC bench read 0.796 mW at tt. Inputs of 24 um by 0.5 um read 2.52 mV but took 8.7 ns at ss_cold, where decisions came out wrong; the same inputs drawn in two or four fingers decided in 4.0 ns but read 3.5 mV, since the smaller drain capacitance lets the latch pair conduct sooner and divides its offset less. The kickback dummies of a fixed width could not hold the flash's trip points at both ends of the corners: with the present clock inverter, 0.48 of an input's width (10.6 um) put codes 9 to 11 5.0 to 9.2 mV low at tt; with the larger inverter, 0.41 (9 um) put them 2.9 to 4.7 mV high at tt and 7.1 to 15.3 mV low at ss_cold, 0.36 (8 um) 1.1 to 5.3 mV low at ss_cold, and 0.43 (9.5 um) within 1.8 mV at tt and 1.4 mV at ss_hot but 3.0 to 7.3 mV low at ff_cold, while the flash trip run at ss_cold read a threshold gain of 0.75 (0.87 with the present cell) with comparator 0 41.7 mV from its threshold, 3.3 mV inside the search's reach. The flash trip run at ss_cold stopped on "timestep too small" twice before its gear try; at ss_hot sample 3 the written record gave comparators 3 and 10 brackets of 0.50059 and 0.50941 mV, which the search's 1 uV margin does not cover; and the DC bench at tt sample 3 counted one clock whose logic code was not the comparators' count (clock 13, a start-up clock, where the logic held code 0 while eight comparators were set), so code_dc and elements_dc failed there. The model at ss_hot with its trip-point draws at 3 mV gave 75.78 dB: the error table's quantisation fell from 71.5 uV (6 mV draws, clean-clone run of f2e3811) to 32.5 uV, and the worst draw became draw 4, whose DAC2 bit stands 0.0515 % off, with a DAC2 part of 37.6 uV beside kT/C 37.1 uV and the OTA's white share 18.7 uV (total 65.0 uV against 83.6 uV). Not kept, because the met rows code_dc and elements_dc failed at a sample and the flash's threshold gain at ss_cold moved from 0.87 to 0.75.

4. The third cell with the kickback split differently: the ladder's tap decoupling cut from 0.5 pF to 0.12 pF (cap_cmim of 8.9 um square) and the dummies at 7.5 um (0.34 of an input's width). A tap carries two comparator gates and I2 fifteen, and the double-tail's kick (I2's common mode down 184 mV, the taps' 43 mV) puts I2's effective capacitance near 0.9 pF, so a tap of about 2/15 of that takes the same kick per gate as I2, and the common-mode difference that weak inversion turns into threshold gain stays small whatever the dummies leave. flash_kickback then put codes 9 to 11 +0.95, +1.83 and +0.68 mV off at tt, +2.90, +3.77 and +4.59 mV at ss_hot, +0.92, -0.20 and -1.34 mV at ss_cold and -1.01, -2.17 and -3.40 mV at ff_cold. The DC bench at tt and its four samples counted no code or element errors, with dc_error 0 to 1.04 mV, 0.784 to 0.806 mW and step_ratio 0.987 to 1.021. The model bench could not run at ss_cold: its flash trip run stopped on "timestep too small" at node vdd on all three tries (at 2.13 us, at 4.38 us, and with gear integration at 37.8 ns in the supply ramp), where the deck's supply is a 50 ns ramp through 0.5 Ohm onto 20 pF, against the clock inverter of 20 um and 40 um switching 3.9 pF. In two more scratch runs of the model bench at ss_cold, 5 Ohm in place of the 0.5 Ohm stopped on all three tries again, and 100 pF in place of the 20 pF stopped on the first two and ran to its end with gear integration, after which the model gave 77.24 dB (draws at 3 mV), element_test_refused 1, a recovered element error of 0.0062 % and a DAC2 part of 36.6 uV in its worst draw. Committed in 64ea42c with the flash trip deck changed as below, and taken out again (see the last paragraph).

The inputs must grow to about 12 um2 for the row's seeds, since they alone read 2.13 mV at 8 um2 there, and at that size their kickback onto I2 and the taps sets the flash's threshold gain by corner.

The flash trip deck's stops at ss_cold did not come from its supply network. With the supply as an ideal 50 ns ramp on vdd (as in flash_kickback), the first two tries stopped about 10 us in and the gear try in the supply ramp again, now at node vrefp. A copy of the gear try's deck, run alone to the same stop, stopped at the same time point with itl4 100 and with gmin 1e-11, and ran through with rshunt 1e12 (1 pA a volt from every node to ground). With both in the deck, the model bench at ss_cold ran its trip search on the first try and gave 77.33 dB with the draws at 3 mV. The trip search's record margin went to 20 uV, twice the 9.4 uV by which the record moved a bracket at ss_hot sample 3.

The loop filter block run leaves the flash out, because the 3.2 um2 inputs had moved its fitted gains and I2's offset by at most 20 uV of I2. With the 12.1 um2 inputs it was run with the flash in the clean-clone run of 64ea42c. The run then took 261 to 323 s of CPU against 125 s (clean-clone run of f2e3811), about 42 CPU minutes over the seventeen runs of a sign-off run (that whole run took 304 CPU minutes and 53.0 minutes, with scratch runs sharing the machine), and it stopped on "timestep too small" in the supply ramp at ss_cold on all three tries, in the model and the DC bench, and on its first try at tt sample 3. A copy of the deck at ss_cold with the supply ramped over 4 ns in place of 50 ns ran through the ramp but stopped 2.8 ns after the phase 1 rise at 2.005 us, while the latches regenerated. There itl4 50 and a largest step of 1 ns stopped as well, and trtol 1 and reltol 1e-4 ran through at twice the CPU. The run was put back without the flash in 1316a16, whose load the trip run's settling fit still measures. At tt, a scratch model run with the flash in the loop filter run gave 76.05 dB with the draws at 3 mV, with its worst draw's DAC2 part at 39.4 uV beside 31.5 uV of quantisation.

The clean-clone run of 1316a16 (the fourth design, the 1 pF second integrator, the loop filter run without the flash) read a trip-point sigma of 2.58 mV over the comparator row's 20 samples, against the row's new bound of 3 mV, and the faults group of the run of 64ea42c, on the same cell, caught the planted comparator fault (the four input devices at the minimum length of 0.13 um, 5.82 mV in a scratch run). The DC bench at tt, ss_hot, ff_cold and the four samples counted no code, pointer, element or chopper errors, with dc_error 0 to 1.04 mV, 0.792 mW at tt and 179 to 192 time points a clock. The model gave 75.86, 75.51, 77.33 and 74.89 dB at tt, ss_hot, ss_cold and ff_cold with the draws at 3 mV (quantisation 32.7, 51.8, 25.4 and 60.4 uV, DAC2 39.3, 13.2, 36.5 and 2.6 uV), 75.9 to 78.7 dB at the samples, and element_test_refused 1 at ss_cold and ff_cold. The DC bench at ss_cold, though, stopped on "timestep too small" on all three tries: 24.9 ns in, in the supply ramp, with the first step at 1 ns, 7.51 us in (6.8 ns after a phase 1 rise) with it at 0.1 ns, and 5.01 us in (10 ns after a rise) at trtol 1, each with "cause unrecorded". dc_error, the agreement and every record check had no figure at ss_cold, so the sign-off failed. The sine run at tt stopped 1.2 ns after the rise at 14.13 us on its first try, which starts with the short step, and was on its trtol 1 try when that sign-off run, which had already failed, was stopped. The same cell's flash in the loop filter run had stopped at ss_cold in the supply ramp, and with a 4 ns ramp 2.8 ns after a rise while the latches regenerated, and in copies of those decks a small change (a few fF on one node, a shunt to ground, the supply's network or ramp) moved the stop or removed it, while the 4 ns ramp that removed the ramp's stop left one 2.8 ns after a later rise, so no one device was found to cause it. The cell, the flash and their bench changes were taken out again, so the circuits are those of 782c276. A copy of the DC deck at ss_cold on the netlist of 64ea42c ran 20 clocks with gear integration at 9.5 s a clock, against 7.5 s with trapezoidal integration. The next step is a comparator whose decisions the transient follows at ss_cold at the whole circuit's settings, checked there before the flash's trip points are tuned, and a gear try in the whole-circuit transient's retries.

## Second integrator doubled for DAC2's mismatch, not kept

To bring DAC2's drawn-unit part toward its 20 uV line, the second integrator was doubled in 64ea42c: CI2 = 2 pF, Ca2 = 2.5 pF and DAC2 units of 62.5 fF (6.40 um, 0.156 % sigma), every switch of sampler2 and DAC2 doubled, and OTA2's mirrored branches at 1.5 times their fingers (259 uA against 190 uA at tt). With the phase 2 top-plate gates doubled as well, the start-up bench read 27.7 mV in clock 40 at ff_cold against the 25 mV bound (19.8 mV before), and 25.1 and 22.1 mV with those gates at 3 um and 2 um, so they stayed at 2 um. ota2_loop kept its rows (66.6 dB and 79.2 degrees at worst), and the DC bench at tt read 0.892 mW. At ss_hot the model's DAC2 part in the worst draw fell from 13.2 to 9.3 uV, but the worst draw stayed at 75.45 dB (75.51 dB before), because its quantisation part of 49.1 uV sets it. In the clean-clone run of 64ea42c, with the flash also in the loop filter run, it gave 76.19, 75.83 and 74.90 dB at tt, ss_hot and ff_cold. At ss_cold, though, the loop filter fit of the second integrator left a residual of 2.7 mV against its 1 mV bound in a scratch model run without the flash in the loop filter run (2.9 mV with it), where the 1 pF integrator leaves 0.31 mV (scratch model run at ss_cold on the cells of 1316a16). Not kept, since model_sndr then had no figure at ss_cold and the worst corner did not move.

## Threshold gain of the 12.1 um2 flash in the trip search

A line fitted to the fifteen trip points of the flash trip run has a slope, the flash's threshold gain, of 1.126 at tt (a scratch model run on a working tree with the comparator and flash of 64ea42c and the earlier second integrator) and 1.132 and 1.138 at ss_hot (scratch runs with the earlier and the doubled second integrator), against 1.013 and 1.066 with the 3.2 um2 cell in the clean-clone run of f2e3811; at ss_cold it reads 0.944 against 0.871. flash_kickback at tt put codes 9 to 11 within 1.9 mV of their thresholds on the same flash, where the trip run's comparators 9 to 11 sit 6.5 to 11.3 mV out, so the two benches do not agree on the flash's gain. The cause was found later with the 3.2 um2 cell, in the common mode of I2 against the taps' in the trip run's own network, which flash_kickback does not reproduce (Threshold gain read by a staircase, below). At ss_hot the model on the doubled second integrator's block record, run once with the trip run's points and once with their slope divided out about the fitted offset (draw 3 at 20.1 kHz, a scratch script), gave 75.45 and 76.00 dB, so the gain costs about 0.55 dB there. In a copy of the trip deck at ss_cold, I2's common mode stood 2 mV below the taps' before a rise and 15 mV above it 5 ns after (I2 up 32 mV, the taps up 15 mV), so the kickback is not split between I2 and the taps as the dummies were sized for.

## Offset-storage comparator: the first cuts

The StrongARM flash was replaced by comparators with input capacitors that hold the taps in phase 2, a resistor-loaded gain stage and a StrongARM latch behind coupling capacitors (output offset storage), with a strobe about 2.5 ns after the phase 1 rise from an RC and three inverters in the flash. The figures below come from scratch runs of one comparator on the bench phases and the flash's bias and strobe (tt with the kit's mismatch sections, 20 fixed seeds, one bisection to 0.125 mV from each stored state), of `signoff sim signoff/modulator.toml comparator_trip` and `comparator_check`, and of copies of the whole-circuit DC deck of `signoff sim ... modulator_dc`, on working trees after 77e0605. The fifth cut below was committed in 63ac570 and taken out again in the commit after it.

1. One gain stage of a PMOS pair (4 um by 0.25 um) on 78 kOhm rppd loads, 20 fF input capacitors and the latch inputs clamped to vcmi. It read 1.62 mV, 1.26 mV of it the latch. At 0.3 V the latch pair ran at a large overdrive, so the latch's own devices were referred to its input at a high gain. With the latch inputs on a PMOS diode 0.48 V below vdd (vbl) it read 0.91 to 0.95 mV, but decided 14 to 18 ns after the rise, since the latch pair then hardly conducted. The gain from I2 to the latch input measured only 2.2 to 2.5 at the strobe: 0.52 of the input reached the stage over its gate and Miller capacitance, and the stage gave 5.5, because gm/Id times the 0.38 V load drop, less the short devices' output resistance, cannot give much more. The fix was a second stage behind the first, both at 10 uA, 40 fF input capacitors and the latch-input diode at 2 um, for a settled gain of 9 to 14 over the corners and 0.38 to 0.40 mV over the 20 seeds.
2. Latch-side clamps of PMOS devices alone on vbl. At ss_cold vbl is 0.43 V and the PMOS clamps barely conducted, so a comparator that had decided low for about 28 clocks then tripped about 20 mV early in the flash trip search. Transmission gates fixed it, and the latch inputs then sat within 10 uV of each other at the end of every phase 2 after 30 clocks of one decision.
3. The whole-circuit DC run at xtrtol 7. The first cut ran all 120 clocks at tt (on its second try), ss_hot, ss_cold and ff_cold with every record check at 0. With the two-stage cell it stopped on "timestep too small" at tt (1.38 and 5.63 us, 2.8 ns after a rise) and at ss_cold (24.9 ns, in the supply ramp), and with the latch's devices shortened for speed (PMOS 0.25 um, NMOS 0.5 um) it stopped in more copies. A dump of every node at the stop showed the cause: the strobe is an edge that no source marks, and while the RC node rose the step grew to 0.53 ns and took the whole strobe edge, 1.2 V to 0.09 V, after which all fifteen latches regenerated from a state the next step could not reach. In the ramp at ss_cold a 5 ns step took the logic's wake-up. The fix was two marks in the harness and the flash trip deck: a source driving only its own resistor with a breakpoint every 0.5 ns from 1.5 to 4.5 ns after each rise (1.0 to 4.0 ns once the strobe moved earlier), and the supply ramp with a corner every 5 ns. With them the copies at tt and ss_cold ran all 120 clocks with every record check at 0 (214 and 226 time points a clock against 190 without them at tt), and the DC bench at ss_hot ran on its first try. Without the marks the same cell stopped at ss_hot 2.9 ns after rise 47. The latch was kept at its longer devices, which took 0.5 ns more to decide.
4. Systematic trip-point offsets. With I2 connected on phase 1, the outer plates floated from the phase 2d fall to the phase 1 rise, and each took the tap switch's injection, which differs between a tap above and below 0.6 V. The gain stages amplified it, and its decaying transient at the strobe put the +175 mV trip point 0.4 to 3.3 mV below its threshold at the corners, 6.3 mV at ss_cold with smaller tap switches and 6.8 mV at ff_cold with larger ones. It was also why comparator_check counted two wrong decisions at ff_cold at 2 mV of overdrive. Connecting I2 as phase 2d falls, so that the plates never float, took the offset to 0.12 to 0.31 mV at every corner. The two switches now overlap at the phase 2d edges for the delay of the clock buffers' complement inverter, which joins I2 to a tap for that time while OTA2 holds I2 on CI2 and no comparator samples the tap.
5. Tap switches of 0.5 um. After the taps and I2 moved by 175 mV in one phase 2, the next decision at ss_cold was wrong at 2 mV of overdrive, because the plates had not settled through the gates at mid-rail. At 1 um they settle.

The cell as committed in 63ac570 had I2 switches of 2 um on the complements of phase 2d, 1 um tap switches, 40 fF input capacitors, a first stage of 4 um by 0.25 um PMOS on 52 kOhm, a second of 2 um by 0.13 um on 78 kOhm, 30 fF coupling capacitors with transmission-gate clamps to vbl, the latch at 0.5 um PMOS and 1 um NMOS, and the strobe RC at 9 kOhm and 0.18 pF (1.5 ns after the rise at ff_cold, 2.0 ns at tt, 3.0 ns at ss_cold): 39 MOSFETs a comparator and 595 in the flash, 1109 in the whole circuit against 848. The second integrator got 0.55 pF output capacitors, and OTA2's loop, start-up and settling benches took the real flash. What it reached, in `signoff sim` runs of the committed cell and in its clean-clone `.ci/run`, which was stopped after 54 minutes once it had failed:

- comparator_offset read 0.41 mV over the row's 20 samples at tt in the clean-clone run (mean -0.53 mV), against 4.82 mV for the StrongARM, and a planted fault (the first stage's loads drawn at 10 um) read 4.19 mV against the 3 mV bound in a `signoff sim` run of the committed cell. comparator_check decided at 2 mV in 5.47, 6.28, 6.77 and 5.34 ns at tt, ss_hot, ss_cold and ff_cold with no wrong decision. In scratch runs with a 12 kOhm strobe RC the trip point at the +175 mV threshold sat 0.19 to 0.31 mV below it at the corners.
- ota2_loop read 71.7, 66.6 and 71.6 dB with phase margins of 84.8, 87.2 and 95.5 degrees at tt, ss_hot and ss_cold. int1_settle read 31.0 ns at worst (dac1 SIGNOFF PASS).
- The DC bench at every corner and sample counted no code, pointer, element or chopper errors, with dc_error 0 to 1.04 mV, model_agreement 0 to 1.04 mV, chop_step 0.987 to 1.034 and 1.128 mW at tt, at 214.5 to 230.9 time points a clock. The run at tt stopped on "timestep too small" 5.0 ns after rise 53, after the last step mark and while the latches regenerated, and finished on its second try. The sine bench read 60.5 dB of tracking and 54.8 dB of agreement.
- The model at ss_hot, with the trip-point draws at 3 mV, gave 75.81 dB (a scratch `signoff sim` run; 73.5 dB at 6 mV before): its worst draw's error table held 30.4 uV of quantisation, 38.8 uV of DAC2 with the draw's units, 37.1 uV of kT/C and 18.7 uV of OTA1 white noise, so DAC2's drawn units now set the worst corner. element_test_refused read 1 there.

It was taken out for two failures in that run:

- The model bench's flash trip search at tt stopped on its record check: at clock 41, with I2 at -160.26 mV, comparator 1 (threshold -150 mV) kept its SR latch high through the strobe and its decision window and fell low 61 ns after the rise, just after the phase 1d fall, so the decision read 40 ns after the rise differed from the one read at the pause. The record shows why the comparators work near their trip points in that deck: when the input capacitors join I2 at the phase 2d fall they pull it about 29 mV toward zero (about 18 % of its value at 40 fF), and OTA2 restores it with a time constant of about 1.5 ns, so 6 mV of the pull remains at the strobe 3.2 ns later. The trip points therefore spread with a threshold gain of about 1.07 (comparator 1 near -160 mV, comparator 2 near -133.7 mV, comparator 5 near -53.3 mV), and the gain stages, driven toward the wrong side by the pull, were still recovering at the strobe. Why the latch then held its old state for 58 ns was not found.
- startup read 36.4, 25.7, 24.9 and 48.3 mV at tt, ss_hot, ss_cold and ff_cold against its 25 mV bound, all of it the second integrator's common mode (the first's read 7.0 to 16.8 mV), where an earlier cut with I2 switched on phase 1 had read 12.1 to 16.8 mV. The committed cell keeps its input capacitors on I2 through the gap after phase 1 and joins them to the taps at the phase 2 rise, with twice the capacitance; which of the two moved the start-up was not run.

Cost: the 54 minutes sampled 355.6 CPU minutes by bench folder before the model bench's samples and the faults had run: 21.3 to 30.1 CPU minutes for each DC bench (about 14.4 with the StrongARM flash), 20.8 for the sine bench, 8.7 to 11.8 for each start-up run (gear at reltol 1e-4 with the real flash, since reltol 1e-3 stopped at ss_cold) and 8.5 to 11.2 for each int1_settle run. What had not run when it was stopped, the rest of the model bench at the four samples (about 16 CPU minutes at the StrongARM flash's figures of f2e3811) and the faults with the new comparator fault's 20 samples (about 20), would have taken the run to an estimated 390 to 400 CPU minutes, far over the cap of 330 in the signoff-cost row of the pending list.

The next step is the same cell with the pull on I2 taken care of before the strobe: smaller input capacitors or a larger I2 capacitance, the connection earlier or the strobe later, checked first by the trip deck at tt near a trip point and by the start-up bench at ff_cold, and the start-up and settling benches loaded by an equivalent of the flash's switched capacitance rather than the 595 MOSFETs, so that their cost does not triple.

## int1_settle from a snapshot of its settled state

int1_settle runs 32 clocks at gear and reltol 1e-4 before its step, because OTA1's common mode settles through the switched-capacitor CMFB over about 30 clocks; at tt it took 182 s of CPU (68314 Newton iterations, 20865 time points, a copy of the deck of the clean-clone run of 4982442 run alone on one thread). ngspice 45 can store a paused transient in a snapshot (`snsave`) and resume it in another process (`snload`), also with the kit's OSDI devices. A first run of clocks 0 to 29 at reltol 1e-3, stopped at 3730 ns, took 76 s, and the resumed run of clocks 30 to 32 and the held phase 2 took 24 s more. The resumed run read settle_ns 25.818 against 25.817 and cm_drift_mv -0.0206 against -0.0347, but a circuit file at reltol 1e-4 and an `option reltol=1e-4` after snload both gave the same 38063 iterations and 11790 time points as a circuit file at 1e-3: the snapshot brings the first run's tolerance with it, so the step clock ran at reltol 1e-3 and not at the deck's 1e-4. The deck was not changed. A start from every node's voltage needs the node list in a second deck, which a plain deck bench cannot write out, so int1_settle still waits 32 clocks; with both configurations side by side it no longer adds to the wall time.

## Flash trip search on the latch's analog lead

A trip point placed from two tests, each read as the latch's differential a fixed time after the phase 1 rise as well as its sign, would end each bracket about two halvings earlier. A copy of the model bench's trip search at tt (the block record of a `signoff sim` run of the model bench at tt on the working tree of 031ecad, 56 tests, 116 s of CPU) wrote la and lb of every comparator. The lead does not follow the overdrive. 0.3 ns after the rise neither node has moved. At 0.6 ns la less lb reads -0.3 to -1.0 mV, the cell's own imbalance, of the same sign on both sides of the trip point. At 1.8 ns comparator 14 read -47.4, -11.6, -94.9 and -149.9 mV at +0.22, +0.64, +1.09 and +1.53 mV of overdrive, and comparator 0 read +11.5 and +69.7 mV at -1.55 and -1.13 mV, so the lead over the overdrive spread by more than ten times between tests of one comparator. The kick of the comparators that decide beside it and what the previous decision left in the latch both differ from test to test; which of them spreads the lead was not separated. Two tests therefore do not place a trip point, and the search still brackets every trip point by its decisions.

## The model's own time a corner

The model bench's Python took 73.2 s of CPU at tt on the block record of a `signoff sim` run of the model bench at tt (working tree of 031ecad, the block runs read from that record, one process on an idle machine), against the 1 CPU minute a corner of the cost plan; a profile put about 60 % of it in the element test's 384 records of 16384 clocks and about a third of that in their 1/f noise, 48 sequences of 2^23 clocks. Three changes, each checked on that record by the bench's whole output, line for line, against the output before it:

- Integrator.settle and Integrator.gain written out in the clock loop: 72.7 s. The calls were not what took the time, so it was not kept.
- The records of the element test run together, every device at one level in one clock loop over arrays (simulate_many, 320 records at a corner and 64 with the chopper off), and the chopper-off test taking the noise sequences of the first device, whose seeds it shares, from the first: 57.1 s, the same output.
- The 1/f bins formed part by part in place, the same to the last bit (tests/test_noise.py): 51.7 s, the same output.

A loop over arrays costs about 100 us a clock whatever the count of records, against 3.5 us a clock for one record alone, so the SNDR records (eight a call) and the error table's stay one at a time.

## Data-weighted record read as no record

The first run of `benches/modulator_dwa.py` at tt (`signoff sim signoff/modulator.toml modulator_dwa --corner tt` on the working tree before its first commit) reached its last clock but stopped with "the transistor run printed 0 lines of clock codes". ngspice echoes each vector line inside quotes, so the line begins with a quote, and the reader anchored the vector's name at the start of the line. The reader now allows the quote, and `tests/test_dwa_record.py` reads the record of `benches/modulator_run.spice` run on sources in data-weighted mode, as well as written records. The same log, read again, gave no pointer, element, code or chopper error.

## DAC2's bit share row judged another quantity than its bound

The dac2_mismatch row held the worst of DAC2's four bits to 0.023 % of the total off its binary share at each mismatch sample. That bound was the error on one bit alone, taken up by the others, that gives DAC2's part of the error table its 20 uV line, while a die has all four bits in error at once. On the ideal loop of the block record of tests/test_model.py, bit share errors of -0.0229, +0.0229, -0.0229 and +0.0229 % passed the row with a DAC2 part of 24.04 uV at the 20 kHz tone, and bit 0 alone at 0.030 % failed it with 4.85 uV (`python3 -m model.dac2_sizing` at 1efbc95). The row, now dac2_part, bounds DAC2's part itself: the sample's measured p-plus-n bits on the ideal loop of the sample's own coefficients, taken as the error table takes it, the worse of the two tones, at most 20 uV. Over 150 fixed-seed dies drawn at the kit's 0.222 % a unit the same command gives a median of 9.99 uV, a 90th percentile of 24.78 uV and 26 dies above 20 uV, so about one die in six misses the line at the present units. A scratch run of the aligned DAC2 block run at the four samples, with the coefficients of the same block record, read 6.43, 8.96, 7.78 and 2.54 uV, and the model benches of the clean-clone run of 1efbc95, each on its sample's own coefficients, read 6.47, 8.87, 7.68 and 2.55 uV.

## Element level groups that weighed their elements unequally

With the groups {0..7}, {0,2,4,6} and {0,4}, each order's solve was exactly determined and read d2 + d6 - (d1 + d3 + d5 + d7)/4 as the difference, so elements 0 and 4 had no weight, and since both orders used the same sets their spread could not show it. Each order now runs every size over a partition of the eight elements: the group of eight, the fours 0, 1, 6, 7 and 2, 3, 4, 5, and the pairs 0-7, 1-6, 2-5 and 3-4, mirrored about the half tile. The solve takes the partition sums, so the difference is the elements' mean, and the scatter of the groups about the solved parts joins the uncertainty and is bounded at 7 uV rms. The groups of a size share their two reference clocks, which holds the run at 93 clocks against 61 (1.74 to 1.76 s a clock at tt and 2.03 to 2.20 s at ss_cold, about one CPU minute more a block set). In scratch runs of the model bench on the working tree of 0adb2b6 (schematic with the extracted DAC1), the difference read -0.055 +- 1.796 uV at tt and -6.471 +- 1.519 uV at ss_cold, with a square part of +0.559 +- 0.156 uV there, and group residuals of 1.18 and 0.33 uV rms; at ss_hot and ff_cold it read +1.451 +- 1.035 uV and -4.956 +- 1.072 uV, with residuals of 0.146 and 0.269 uV rms.

## A square part that the model left out

Where the square part stood out, the model dropped the measured difference and drew neither part, so ss_cold was optimistic. The model now draws the square part as a cubic term of the first integrator's sampled input, c3 = -s / (6 x 0.05 V x (0.1 V)^2 x g1). A fifth-order input term alone leaves -5.12 times its square part in the difference (`tests/test_element_levels.py`), so the model takes the larger of the difference's cubic and fifth-order readings that stands out. On the ss_cold block record of the scratch run above, the model's SNDR moved from 75.56 to 73.74 dB, with an error table difference part of 26.65 uV and a cubic part of 29.69 uV. At ff_cold, in a scratch run of the model bench on the same working tree, it read 74.17 dB with parts of 20.61 and 17.26 uV.

## A cubic term on the model's parameters

The first cut put the cubic term on Parameters. The ideal loop copies Parameters and resets a fixed list of figures, so it kept the cubic, and the error table's own check stopped with "the ideal loop keeps 16507.49 of its 17388.21 uV^2" on synthetic parameters with c3 = 4e-3 / V^2. The term is now a figure of the first integrator, which the ideal loop rebuilds without it.

## Two readings of I2 in the trip search

The search read I2 1 ns before each rise from the last time point before that instant, and took its trip points from the written record, which interpolates at the instant. At ss_cold I2 still moves up to 0.85 mV/ns there, so the two readings differed by up to 68 uV (40 uV rms) in a scratch model run at ss_cold on the working tree of 0adb2b6. A bracket that the search had closed at 0.5 mV could then come out wider in the record, and a margin of 1 uV inside the resolution did not cover the 9.4 uV seen at ss_hot sample 3 with the 12.1 um2 flash. The search now interpolates at the pause, and its own readings give the trip points. The record must agree within 0.1 uV, and it agreed within 0.26 nV at ss_hot.

## Threshold gain read by a staircase

The trip search read a threshold gain (the slope of the line through the fifteen trip points) of 0.871 at ss_cold and 1.066 at ss_hot, while flash_kickback put codes 9 to 11 near their thresholds. The flash trip deck was run once at each corner with a fixed staircase of 2 mV steps in place of the search (`python3 -m model.blocks.flash_staircase` on the header and netlist of a `signoff sim` run of the model bench, working tree of 0adb2b6, schematic with the extracted DAC1): the warm-up, then 0 to -210 mV, up to +210 mV and down to -30 mV, 443 clocks in 590 to 649 s of CPU. It read a gain of 0.8736 going up, 0.8774 going down and 0.8755 for their middles at ss_cold, and 1.0660 in every reading at ss_hot, against the search's 0.8714 and 1.0660; 2 mV steps resolve about 0.006 in gain. So the flash makes the gain and the search's level sequence does not, and the model keeps the trip run's points.

The readings around the rise show why. At ss_cold I2's common mode stood at 588.9 mV 1 ns before the rise against the taps' 598.6 mV, and moved to 599.9 and 614 mV 2 and 5 ns after it (the taps 599.7 and 604.0 mV); with PMOS inputs in weak inversion the I2 pair then has more current and gain than the tap pair, and the trip points sit inside their thresholds. At ss_hot I2's common mode jumped from 598.2 to 646 mV 2 ns after the rise against the taps' 597.6 to 603.5 mV, and the trip points sit outside. The search's own record at ss_cold shows the same common mode before each rise (588.4 to 588.9 mV). The differential pull at 2 ns was 11.7 % of I2 and 3.0 % of the tap references at ss_cold, 7.7 % and 3.5 % at ss_hot.

flash_kickback holds OTA2's CMFB frozen with I2's common mode at 0.600 V, and run on the same netlists it put codes 9 to 11 at -1.1, -2.2 and -3.3 mV from their thresholds at ss_cold and +2.9, +5.7 and +6.6 mV at ss_hot, where the staircase read -5.0, -8.0 and -11.0 mV and +5.0, +6.0 and +7.0 mV. It does not see the loop's common-mode difference, so it is retired.

The search still moves single trip points at ss_cold by more than its 0.5 mV brackets, though not the gain: comparator 0 read +24.5 mV from its threshold in the search against +22.1 mV going up the staircase, its brackets reached by steps of about 300 mV while comparators 0 and 14 took turns, and comparator 8 sat 1.45 mV off after +20 mV steps. This is the spread that trip-point-step-control on the pending list records.

The first staircase try at ss_cold stopped on "timestep too small" at node vdd 3.5 ns after rise 362 on unshifted levels, as the search's first try at ss_cold does, and ran all its clocks from the second try (0.01 ns first step, every level 0.1 mV higher). A first run without signoff's start-up file in its folder could not find levels/integrator2.spice, so the command copies the .spiceinit of the sim folder into its run folder.

## chop_step held as a ratio of steps

The chop_step row held the model's I1 step across the chopper toggles to 0.95 to 1.05 times the transistors' at each mismatch sample. The step is about 2.02 times OTA1's offset (-2622 uV for -1.296 mV at tt sample 1), and the transistors' mean over the 96 toggles is known only to 6 to 7 uV, the standard error of the steps about each direction's mean (6.95 and 5.91 uV at samples 1 and 2 in a scratch run of modulator_dc on the working tree of 0adb2b6). Below an offset of about 0.14 mV two of those uncertainties exceed 5 % of the step, so the ratio could fail a correct model on a die with a small offset, and with OTA1's offset sigma of 0.59 mV about one die in five has one. The row now holds step_deviation, the model's step less the transistors' over the larger of 5 % of the transistors' step and two of its uncertainties, to -1 to +1. On stand-in records a correct model at a 0.1 mV offset, with steps scattering by 65 uV a toggle and their mean 1.8 uncertainties off, reads -0.90 or +0.90 where its ratio (0.944 or 1.063) fails the old bounds, and a model that took the input quad's gate capacitance as Cp still reads +2.0 to +2.8 at the four samples.

## Offset-storage comparator in the loop: the sixth cut, kept off the main line

The sixth cut of the offset-storage flash follows the plan's timing: each comparator's 40 fF input capacitors follow I2 through all of phase 2 and the gap after it, the latch strobes at the phase 1 rise, and 10.0 to 16.9 ns after the rise (an RC and a chain of inverters on phase 1, 10.0 ns at ff_cold, 12.4 ns at tt, 15.5 to 16.9 ns at ss_hot and ss_cold) the latch resets, I2 leaves the capacitors, the clamps close and the taps join them. The clamps open at the phase 1 fall, the taps leave at the phase 1d fall and I2 joins again at the phase 2 rise. The cell has two resistor-loaded PMOS gain stages behind NMOS input clamps to vcmi and 30 fF coupling capacitors with NMOS clamps to vbl, 37 MOSFETs, and the flash 589; the second integrator has 0.55 pF output capacitors. It is on the branch offset-storage-flash (commit 91aea1e) and not on the main line, because its sign-off run would be over the cap of 330 CPU minutes and 50 minutes (below). The figures come from scratch runs on that tree, schematic, unless named.

What it reached:

- comparator_offset (`signoff sim signoff/modulator.toml comparator_trip --corner tt`, 20 samples): 0.351 mV against the row's 1 mV, with the mean trip point within 0.07 mV of the threshold; 0.396 mV with the latch held to the phase 1 fall.
- A design run of 20 fixed seeds at tt (`python3 benches/comparator_design.py --seeds 20 --conditions tt`, latch held to the phase 1 fall): 0.391 mV in all, 0.155 mV from the gain stages alone, 0.159 mV from the switches alone and 0.491 mV from the latch alone, with a gain of 10.3 from I2 to the latch inputs at the strobe. Over 60 fixed seeds on the cell as it stands on the branch (latch reset on the delayed edges, 0.5 um I2 switches; `python3 benches/comparator_design.py --seeds 60` there, 96.3 CPU minutes) it read 0.355 mV in all, 0.127 mV from the gain stages alone, 0.129 mV from the switches alone and 0.346 mV from the latch alone, with the mean trip point 0.10 mV inside the threshold and no failed search, and a gain from I2 to the latch inputs at the strobe of 10.3 at tt, 9.1 at ss_hot and 14.5 at ss_cold, so the latch's part is divided by at least 9 at the weakest corner.
- comparator_check, with its 0.1 mV cases placed about the comparator's own trip point after a full-scale step to the far side (found by a bisection to 0.016 mV in the deck): no wrong or late decision at tt, ss_hot, ss_cold and ff_cold, decisions at 2 mV in 3.43, 3.65, 4.10 and 3.47 ns and at 0.1 mV in 4.41, 4.82, 5.14 and 4.35 ns, at 70 to 83 s of CPU a corner. The trip point after a full-scale step sits 0.008 mV (ss_cold) to 0.133 mV (ff_cold) inside its threshold.
- The model bench (`signoff sim signoff/modulator.toml model --corner ss_hot --samples 0`, and at ss_cold): the flash trip run's threshold gain read 0.9986 at ss_hot and 0.9962 at ss_cold, against 1.066 and 0.871 with the StrongARM flash, and its search took 37 and 57 test clocks after ten warm-up clocks in 159 and 248 s of CPU. With the trip-point draws at 1 mV and the decision noise of the comparator_noise block run (1.056 mV at ss_hot, 0.814 mV at ss_cold, 0.941 mV at tt) the model gave 76.21 dB at ss_hot and 75.53 dB at ss_cold, with element_test_refused 0 at both; at tt 76.60 dB. The decision noise is 3.3 uV of the error table at ss_hot.
- ota2_loop with the whole flash held in each network's state and the output capacitors: phase margins of 75.5, 75.8, 76.6 and 74.4 degrees and gains of 71.7, 66.6, 71.6 and 74.9 dB at tt, ss_hot, ss_cold and ff_cold.
- The whole-circuit DC run at ss_cold: all 120 clocks with every record check at 0 and dc_error at 0, and at tt with dc_error 1.04 mV.
- int1_settle with a switched equivalent of the flash's input capacitors (0.342 pF a side) read 25.816 and 21.286 ns at tt and ff_cold against 25.813 and 21.29 ns with the whole flash, so the equivalent moves it by well under a tenth of its margin.

What failed, in the order met:

1. One gain stage with output offset storage and single NMOS clamps (34 MOSFETs). The 20-seed design run read 1.11 mV at tt with a gain of 3.10 at the strobe, so the latch's offset of about 3.4 mV reached the trip point nearly whole. The second stage was kept.
2. The supply ramp at ss_cold. The DC run stopped on "timestep too small" 24.8 ns into the 50 ns ramp, and with the ramp given a corner every 5 ns at 48.5 ns, and on its retry at 36.9 ns. A dump at 36.9 ns showed all fifteen latches evaluating with their nodes within 16 mV of each other: until the first auto-zero a comparator's inputs are equal, and at a corner, with no mismatch and no noise, the latches woke balanced. The decks that carry the flash start each latch 20 mV off balance (.ic on la), which stands for the noise that resolves them in silicon.
3. Edges that no source marks. Without breakpoints at the delayed edges the DC run at ss_cold stopped 14.3 ns after rise 9, the flash trip search at tt 11.0 and 11.5 ns after a rise (node vdd, all three tries), and the start-up deck 12 and 13 ns after a rise at tt and ff_cold. On a deck of the flash alone on an ideal I2 at tt the stop came back with an ideal supply, with 200 pF on vdd, with ideal resistors in place of the rppd loads, with slower drive edges, with gear integration and with itl4 at 50. It went away when either the latch's reset or the switch phases came from a source with breakpoints, and when the delayed edges came within 0.5 ns of the rise. The decks carry a source that drives only its own resistor with a breakpoint every 1 ns from 9 to 17 ns after each rise; every 0.5 ns cost 10 % more time points at tt.
4. The latch held to the phase 1 fall. Its reset then came as the clamps opened, and the trip point followed the last decision by 117 uV at tt (lp - ln 0.43 against 0.29 mV on the threshold after a high and a low decision). The strobe now ends with the delayed edges, while the clamps are closed.
5. ota2_loop's operating points. Source stepping failed at ss_cold with the flash in place and fell back to a transient that failed too; the default order, with gmin stepping, converges in 189 to 204 s of analysis a corner.
6. The trip search's warm-up. With eight warm-up clocks the common mode of I2 at ss_hot still moved 2.1 mV in the last one, against the 2 mV that the search allows, since the input capacitors switch 0.34 pF a side between I2 and the taps; it moved 1.0 and 0.5 mV in the two clocks after, so the warm-up is ten clocks.
7. The start-up row. With 2 um I2 switches the row read 19.5 and 23.6 mV at tt and ff_cold with the whole flash, and 19.8 and 25.1 mV at ss_hot and ss_cold at reltol 1e-4, since at the bench's reltol 1e-3 both stopped in the supply ramp, where the delayed edges drift out of the marked window. The excess was the second integrator's common mode, and its cause the channel charge of the thirty I2 switches at each phase 2 rise. With 0.5 um switches, which still let the plates follow I2 through phase 2, it read 16.4, 16.1, 13.8 and 21.7 mV at tt, ss_hot, ss_cold and ff_cold at reltol 1e-3, the second integrator's common mode at tt, ss_cold and ff_cold against the first's 13.8, 7.8 and 18.4 mV. A switched equivalent of the input capacitors read 14.6 and 20.5 mV at tt and ff_cold, 1.8 and 1.2 mV off, more than a tenth of the margin, so the start-up bench carries the whole flash, at about 5.6 CPU minutes a corner against 1.6.
8. comparator_trip at reltol 1e-3 with trapezoidal integration, to halve its cost, read three of 20 samples at +2.3 to -4.4 mV and failed three searches (1.48 mV over the 17 found), against 0.351 mV at gear and reltol 1e-4, so the deck keeps its settings.

Cost. The whole circuit holds 1103 MOSFETs against 848. Clocks 1 to 60 of the DC deck at tt, run alone side by side on one thread each, took 397.3 s of CPU, 69370 Newton iterations and 17578 time points with this cut against 207.4 s, 51166 and 12734 for the StrongARM flash of 1efbc95, 1.92 times the CPU. Over clocks 20 to 60 it took 245 time points a clock against 177: 54 more in the 9 to 20 ns after each rise, where the delayed edges and their marks lie (the marks from 13 to 17 ns serve only the slow corners, and at tt took 24.6 points a clock there against 1.9), and 13 more elsewhere. Five marks a clock placed about each corner's own edges (9.5 to 13.5 ns after the rise at tt, 13 to 17 ns at ss_cold, 7.5 to 11.5 ns at ff_cold) ran clocks 1 to 60 at all three corners, with 16603, 16600 and 16053 time points and 68781, 68800 and 64116 iterations, against 17578 and 69370 at tt with the nine marks, so the marks cost about 5 % of the points and 1 % of the iterations; the rest of the 1.34 times the iterations comes with the switching at the delayed edges themselves. The full DC run at tt with the 1 ns marks took 35135 time points (293 a clock) and 138399 Newton iterations against 25330 (211 a clock) and 101164 in the clean-clone run of 1efbc95, and at ss_cold 32364 (270 a clock) and 132096 against 25021 and 104421. Each whole-circuit transient so costs about 1.9 times as much, about 6 to 7 CPU minutes more a DC bench. The block sets change little (the model bench's at ss_hot 375 s of CPU against 341 s), since the trip search needs fewer tests with the trip points on their line. Counted against the run of 1efbc95 (220.8 CPU minutes): about +52 for the eight DC benches, +8 for the sine and data-weighted records, +8 for the block sets, +18 for start-up with the whole flash, +9 for ota2_loop, +22 for comparator_trip with its 20 samples and the planted fault's 20, +5 for comparator_check, about 340 to 350 CPU minutes in all, and about 55 minutes of CI, since the sine bench starts when the first DC bench ends. That is over the cap of 330 and 50, so this cut stays off the main line. What has to come down is the whole-circuit transient: fewer MOSFETs a comparator (one stage did not hold the offset with this latch), delayed edges that fall within a narrow window at every corner so that fewer marks cover them, or switch phases that need no edge inside phase 1; then comparator_trip's 40 searches and the start-up bench's whole flash. Outside the flash, the nine silent block sets of the DC and sine benches run the loop filter's 67 element-level clocks (about 2 CPU minutes a set at 1.9 to 2.2 s a clock, about 19 in all in the run of 0ec2107), whose +1 and -1 difference of a few uV the silent models draw beside comparisons that resolve millivolts; that is the largest cost that could pay for the flash without touching a transistor deck, and it has not been tried.

## Offset-storage flash: its sign-off cost cut on the branch, still over the cap

The branch offset-storage-flash (04c57cb) took four cuts of its sign-off cost, each a scratch run on that tree (`signoff sim signoff/modulator.toml BENCH --corner ...`, schematic, with up to six ngspice runs sharing the eight cores):

- The silent block sets of the DC and sine benches run the loop filter deck's 22 fitted clocks and four zero clocks, not the 67 element level clocks after them. Their silent model takes the +1 less -1 element difference from the fitted clocks' own element clocks, with the fit's standard error (2.04 and 1.65 uV at tt and tt sample 1), and draws no square part, which only the level clocks measure. The silent set's loop filter run at tt took 65 s of CPU for 26 clocks. The change does not depend on the flash, so the main line takes it too, but not in that form: on the main line's DC bench at tt and samples 1 and 2 (scratch run on the working tree of 963f7ed with the change) OTA1's offset, read from clock 10 over the 15 quiet clocks that the 26 left, came to -0.3504 mV at sample 2 against -0.3469 mV over the 82 of the full run, and chop_step moved from +0.211 to +0.418 of its scale (-0.023 to +0.016 at sample 1). The readings in the fitted clocks, whose DAC2 bits and full-scale inputs step the OTA's input, scattered by 6.6 uV against 4.3 uV after them. The silent set therefore runs 24 zero clocks after the fitted ones, and both sets read the offset from the first clock after the fitted ones: -0.3474 and -1.2951 mV at samples 2 and 1 over 24 clocks against -0.3469 and -1.2954 mV, chop_step +0.242 and -0.028, every other row as before (scratch run on the working tree of 7b39000), the silent loop filter run 46 clocks in 122 to 127 s of CPU on a loaded machine.
- comparator_trip bisects a bracket of +-4 mV about the threshold in 6 trials and then +-1 mV about that result in 4, with a search on +-16 mV in 8 trials where a bracket's edge is reached, against 8 and 8 trials on +-16 mV before: 10 trials a sample, 0.343 mV over the 20 samples against 0.351 mV with 16 trials, in 9.5 CPU minutes. The planted fault (the first stage's loads at 10 um) read 4.13 mV, its searches mostly 18 trials, in 14.3 CPU minutes on two cores.
- ota2_loop starts every operating point at gmin stepping (noopiter), since Newton from zero failed on each of the 39 at tt: 172.8 s of analysis against 208.7 s, every printed figure within 1e-6 of itself.
- The start-up bench carries a start-up equivalent of the flash (benches/flash_load.spice there): its drive, and in each comparator the I2 and tap switches, input capacitors, input clamps and both gain stages, without the latches (280 MOSFETs against 589). It read 16.52 and 21.74 mV at tt and ff_cold against 16.39 and 21.73 mV with the whole flash, 0.14 and 0.01 mV off against a tenth of the margin of 0.86 and 0.33 mV, and 13.80 mV at ss_cold, in 284 and 291 s of CPU against 452 and 464 s.

The flash trip run now prints the pull at the strobe: I2 from the phase 1 rise to the crossing of comparator 14's output (+175 mV threshold) in the test clocks whose decision changed that output moved by +25.9 uV at tt and +24.3 and +70.2 uV at tt samples 1 and 2 in the DC bench's searches, and by +175.6 uV (239.4 uV at most) at ss_hot in the model bench's.

What the runs read: the model bench at ss_hot gave 75.98 dB, threshold gain 0.9982, element_test_refused 0, decision noise 1.136 mV, and an error table of 23.1 uV of quantisation, 38.0 uV of DAC2, 37.1 uV of kT/C, 18.7 uV of OTA1 white noise and 3.5 uV of decision noise; the DC bench at tt and samples 1 and 2 met every row (dc_error 1.04 mV at tt and 0 at both samples, agreement 1.04 mV, chop_step -0.04 and +0.37, power 1.13 mW) with 244, 235 and 240 time points a clock.

What it costs, counted against the clean-clone run of 0ec2107 (228.7 CPU minutes on the same kind of machine): the DC bench at tt took 26.5 CPU minutes (transistor run 21 minutes and 139551 Newton iterations, silent set 5.0 minutes with the flash trip search at 198 s for 40 clocks, 4.9 s a clock) against 14.5; the model bench at ss_hot 9.8 against 5.9 (loop filter 207 s for 93 clocks, flash trip 238 s for 49 clocks); each start-up corner 4.7 against 1.7; ota2_loop 2.9 a corner against 0.7; comparator_trip 9.5 against about 1.2, and its planted fault 14.3 more, which the main line does not run. The run would take about 340 to 370 CPU minutes and over 50 minutes against the cap of 330 and 50, so the cut stays off the main line. The whole-circuit transient and the flash trip run, at 1.4 times the Newton iterations and about 1.9 times the CPU a clock, are what has to come down; the start-up equivalent and the cost cuts above do not reach it.

## Offset-storage comparator: gain-stage tails out of saturation at 1.08 V

ota2_loop on the branch offset-storage-flash now prints, after its phase 2 operating point, the gain-stage devices of comparator 14 with the stages following I2 (`signoff sim signoff/modulator.toml ota2_loop --corner ss_hot,ss_cold,tt,ff_cold`, schematic). With the tails at 2 um by 1 um (04c57cb) the first and second stage tails stood at vds less vdsat of -42 and -36 mV at ss_hot and -22 and -16 mV at ss_cold, carrying 8.96 and 8.73 uA of their 10 uA, against +98 and +125 mV at tt and +249 and +294 mV at ff_cold. A 2 um tail at 10 uA has a vdsat of 0.29 V at tt and 0.34 V at ss_hot, while the pairs' sources sit 0.30 V (ss_hot) and 0.23 V (ss_cold) below vdd at 1.08 V. The fix, on the branch at f189f34: both tails and the flash's bias diode at 8 um by 1 um, which brings vdsat to 0.22 and 0.15 V at ss_hot and ss_cold, the margins to +73 and +57 mV at ss_hot and +69 and +58 mV at ss_cold, and the tail currents to 9.8 and 9.4 uA. With it comparator_offset read 0.331 mV over the 20 samples (0.343 mV before), the gain at the strobe 10.8, 9.9 and 15.4 at tt, ss_hot and ss_cold (`python3 benches/comparator_design.py --seeds 2 --whole-only`, against 10.3, 9.1 and 14.5), comparator_check found no wrong or late decision at the four corners (0.1 mV decisions in 4.38 to 5.14 ns), the OTA2 rows read as before, the start-up row 16.15 and 21.74 mV at ss_hot and ff_cold with the start-up equivalent, and the model bench at ss_hot 76.24 dB, threshold gain 0.9981, element_test_refused 0, with 23.0 uV of quantisation and 37.9 uV of DAC2 in its error table (scratch runs on the tree of f189f34).

## Offset-storage flash on the main line: the seventh cut

The seventh cut is the sixth cut's cell (37 MOSFETs) rebuilt from its failure notes, with the delayed phase 1 edges taken from a fifth bench phase, the handover phase, in place of the RC, the inverter chain and the breakpoint marks that covered its spread over the corners. The flash drive holds a NOR latch that sets i2on at the phase 2 rise and clears it as the handover phase rises 10 ns after phase 1, so the input capacitors stay on I2 from the phase 2 rise through the strobe. The strobe is the NAND of phase 1 and i2on, the taps join once i2onb has risen (break before make) and leave at the phase 1d fall, and the clamps close after I2 has left. The drive holds 40 MOSFETs with the handover phase's buffer, the flash 595 and the whole circuit 1114. What failed on the way, each in `signoff sim` runs of the working tree (schematic with the extracted DAC1):

1. The input clamps 2 ns ahead of the output clamps. With the handover phase falling 2 ns before phase 1, comparator_check at ss_cold placed the comparator's own trip points 1.594 mV outside both outer thresholds, against 0.22 mV at tt. The second stage's output (78 kOhm on the 30 fF coupling capacitor, about 2.5 ns) was still settling from the input clamps' release, about 40 mV of dp less dn, when the output clamps opened, so the coupling capacitors stored part of it. The handover phase now falls 20 ns before phase 1, and the trip points read +0.094 mV at ss_cold and -0.031 mV at tt (`signoff sim signoff/modulator.toml comparator_check --corner ss_cold,tt`).
2. The supply ramp at ss_cold. The DC run stopped on "timestep too small" 26.1 ns into the 50 ns ramp on its first two tries, after a step of 3.6 ns across the ramp, with the fifteen latches at 0.23 V and within 1 mV of each other. A 20 mV .ic on each latch did not move the stop. A ramp with a corner every 5 ns, as the fifth cut had, ran the same deck past it (a scratch run of 300 ns), but in the clean-clone run of 6f8cead, with that ramp, the DC run at ff_cold stopped at 22.1 ns on both of its first tries, while the flash drive's gates woke at 0.58 V and closed the sixty clamps together, and reached its end only at trtol 1. With a corner every 1 ns the first 400 ns of the DC decks of all four corners and four samples ran on their first try (scratch runs of that run's netlists), and the harness and the flash trip deck now ramp so.
3. The latch without the reset devices of its pair drains (35 MOSFETs). It read 0.339 mV over the comparator row's 20 samples, but comparator_check counted 4 to 6 wrong decisions at every corner after the full-scale steps, so the cell keeps its 37 devices.
4. The first cut's planted fault, the first stage's loads drawn at 10 um, passed comparator_check at every corner (0.1 mV decisions in 4.88 to 6.19 ns), since a corner carries no mismatch and the fault shows only in the trip-point sigma. The planted fault is now the latch's reset devices tied off, which comparator_check catches with 8 wrong decisions at each corner.
5. The decision noise run printed its gains twice, once by print and once by echo, and the block run stopped on the duplicate. It prints each figure once.
6. The handover phase's buffer in the clock buffers. In the clean-clone run of 6f8cead its six MOSFETs sat in cells/clocks.spice, which the kit expands first, so every block after it drew other mismatch and the four samples were other dies. On those dies sample 4's DAC2 read 40.2 uV at the worst tone against the dac2_part row's 20 uV (8.6, 19.3 and 9.1 uV at samples 1 to 3), which the sizing study's one die in about 2.5 above 20 uV at the present units leads one to expect, and sample 1's chopper step deviation read 1.59 against the chop_step row's 1 (+0.02, -0.28 and -0.48 at samples 2 to 4). That run was stopped at its last condition. The buffer now sits in the flash drive, which the kit expands after both integrators, so the samples are again the dies of the runs before the flash changed for the ladder, DAC1, OTA1, DAC2, OTA2 and their CMFBs, and only the flash draws anew. The DAC2 dies above 20 uV are what doubling DAC2's units addresses; the chopper step at sample 1 of those dies is not explained yet.

In the clean-clone run of 967deaa, the first with the buffer in the flash drive and the ramp's 1 ns corners, the comparator row read 0.301 mV over its 20 samples, comparator_check failed no decision at any corner (slowest 0.1 mV decision 4.55, 5.13, 5.30, 4.38 ns at tt, ss_hot, ss_cold and ff_cold), the threshold gain read 0.9998, 0.9983, 0.9984, 0.9996 at the corners and 0.9961, 1.0014, 1.0051, 0.9986 at the samples, model_sndr 74.00, 73.87, 73.19, 74.06 dB at the corners and 78.78, 78.45, 78.62, 78.70 dB at the samples, element_test_refused 0 everywhere, and start-up 13.3, 12.2, 14.3, 17.9 mV. Both configurations ended SIGNOFF PASS, and the run took at least 2723.2 million MOSFET evaluations (1.1994 of 9da2303's, cost record). Its DC transients took 220 to 235 time points a clock, the one at ss_hot stopped on its time step 2.1 ns after a rise and ran again with a 0.1 ns first step, and the flash trip searches at tt and tt sample 3 each stopped on their time step 2.6 to 3.4 ns after a rise, while the latches decided, on their first two tries (at clocks 35 and 1 at tt, 8 and 5 at the sample) and reached their end with gear integration. Stops while the latches decide recur in the noiseless transient, and a latch whose decision ngspice integrates without a stop is still to be found.

The handover phase took the whole-circuit transient at tt from 293 time points a clock on the branch to 231, with 128542 Newton iterations against the branch's 138399 (DC run of 120 clocks at tt, clean-clone run of 967deaa), and at ss_cold 235 points a clock and 136334 iterations against 270 and 132096. Over clocks 15 to 29 of a 30-clock scratch run at tt the transient took 245 points a clock against 180 for the StrongARM flash: 13 more in the nanosecond after the handover, 20 more in the 3 ns after that while the gain stages recover from their stored decision, 18 more where the input clamps open, and a few at the strobe.

The benches that take the flash only as a load carry equivalents of it, each shown against the whole flash at tt and ff_cold (`signoff sim` runs of the working tree and of a copy of it with the whole flash in place):

- ota2_loop holds, in its phase 2 network, each comparator's I2 and tap switches, input capacitors, input clamps and both gain stages, copied from the cell by the generator, with the I2 switches closed, the tap switches open and the clamps open, and in its phase 1 network the open I2 switches. Both networks carry the second integrator's 0.55 pF output capacitors. Held at DC, the first-stage inputs behind the input capacitors floated to 0.737 V at tt on their gate leakage against the 10 TOhm shunts, so the first stage ran off its bias and showed I2 108 fF a side instead of 122 fF. They are held to vcmi through 1 GOhm a comparator (a corner near 3 kHz, far below the 20 to 50 MHz crossovers). With no latch in the deck no node floats, so it drops the shunts and source stepping and starts every operating point at gmin stepping (noopiter), which all 39 reach directly at every corner. The equivalent moved every figure by at most 0.0035 degrees and 1e-5 dB against the whole flash.
- The start-up bench carries the flash without its latches, second stages and strobe (benches/flash_load.spice, 740 MOSFETs in the deck against 1114 with the whole flash). With the handover phase falling 2 ns before phase 1 it read 13.275 and 17.717 mV at tt and ff_cold against 13.255 and 17.637 mV with the whole flash, 0.02 and 0.08 mV off against a tenth of the margin of 1.17 and 0.74 mV. A form with both gain stages and the whole drive (799 MOSFETs) read 13.257 and 17.640 mV. With the handover phase falling 20 ns before phase 1 the bench reads 12.25 to 17.93 mV at the four corners, and the whole flash read 17.853 mV at ff_cold against 17.934 mV, 0.08 mV off; the whole-flash deck at tt stopped on "timestep too small" at 4.26 us (node vdd), so the equivalence at tt rests on the earlier timing.
- int1_settle switches an equivalent of the input capacitors onto I2 from the phase 2 rise to the handover: 65 fF a side to ground and 28.5 fF across, from an AC run of the whole flash held in phase 2 (65 to 66 fF a side in common mode and 122 to 125 fF in difference at tt and ff_cold), behind copies of the cell's I2 and tap switches. It read 25.821 and 21.291 ns at tt and ff_cold against 25.828 and 21.304 ns with the whole flash, against a tenth of the margin of 2.4 and 2.9 ns.

## Still inputs of the DC sweep

The DC sweep's 12.5 mV grid was to gain 1 mV steps beside the inputs where the loop sits still. A search on the ideal loop of the tt block record of the clean-clone run of 1efbc95 found no point of the grid with a short repeating code pattern, because that loop keeps the corner's fitted input gain and offset: its levels sit about 0.2 mV from the nominal points (+0.04978 V for +0.05 V at tt), and 0.22 mV off a level the codes already split about evenly between three codes. On the project's ideal coefficients (exact gain, offset and trip points) the levels are exact. There the loop holds one code at each quantizer level, (n - 7.5) x 0.1 V, and repeats a pattern of 4, 8 or 16 clocks at every other point of the 12.5 mV grid, which puts every tone of the element error above the band, while 1 or 2 mV beside a level no pattern of 16 clocks or less repeats. With 215 uV of white noise and three element sets at 0.15 % a unit, data-weighted rotation read 0.17 to 0.49 uV on +0.05 V and 2.6 to 7.5 uV within 2 mV of it (model, scratch runs of the ideal loop on the working tree of 0610033; `tests/test_dc_sweep.py` holds the pattern lengths). The fine steps therefore sit within 4 mV of the eight quantizer levels inside the sweep, and the sweep runs for the block runs' own elements and two drawn element sets.

## SNDR rows missed the band's worst tone

The model bench took its SNDR rows and DAC2's part at 20.1 and 120 kHz, where no harmonic of the tone lands near the band edge. A tone whose second, third or fifth harmonic lands in the band's top bins (62.38, 41.63 and 24.78 kHz at 65536 clocks) meets the first-order shaped DAC2 error and the second-order shaped trip-point errors where they are least suppressed. Every SNDR row, DAC2's part and the error table now take the worst of ten tones, those three beside 10, 20, 31, 50, 83, 100 and 120 kHz, and the chopper-off and 3 mV figures run at the tone that set the row. On the same block runs (model, fresh clone of 9da2303 against the clean-clone run of 9c57efd) the figures moved as follows.

| Model, chopper on, 6 mV draws at a corner | tt | ss_hot | ss_cold | ff_cold | Sample 1 | Sample 2 | Sample 3 | Sample 4 |
|---|---|---|---|---|---|---|---|---|
| SNDR at 20.1 and 120 kHz (dB) | 74.37 | 73.52 | 73.68 | 74.10 | 74.13 | 76.95 | 78.34 | 78.16 |
| SNDR at the worst of ten tones (dB) | 71.13 | 70.16 | 70.17 | 71.12 | 74.13 | 74.63 | 76.82 | 78.01 |
| tone that set the row (kHz) | 62.38 | 41.63 | 41.63 | 41.63 | 20.14 | 31.13 | 62.38 | 24.78 |
| DAC2's part at the samples, two tones and ten (uV) | | | | | 6.47, 8.32 | 8.87, 13.79 | 7.68, 11.17 | 2.55, 6.68 |

The 70 dB row now holds by 0.16 dB at ss_hot and ss_cold, where quantisation with the 6 mV trip-point draws sets it, so the offset-storage flash is the next step. Over 150 fixed-seed dies on the ideal loop of the block record of tests/test_model.py, DAC2's part at the worst tone has a median of 15.89 uV and a 90th percentile of 39.69 uV with 61 dies above 20 uV at the units of cells/dac2.spice, and 11.30 uV, 28.02 uV and 30 dies with units of twice that area (`python3 -m model.dac2_sizing` at df33b75), against 9.99 uV, 24.78 uV and 26 dies at the two tones (at 1efbc95).

## Model comparison on the full set of block runs

The DC bench compared the transistors with a silent model on its own silent set of block runs (trip points to 2 mV, the loop filter run without its element level clocks). The modulator bench now runs one full set (trip points to 0.5 mV, the level clocks, the noise estimate) and takes the comparison and the model rows from it, so the agreement and chopper rows judge the parameters that give the SNDR. The transistor runs are unchanged, and the comparison moved by a code or less in the mean.

| Transistors against the silent model, clocks 24 to 119 | tt | ss_hot | ss_cold | ff_cold | Sample 1 | Sample 2 | Sample 3 | Sample 4 |
|---|---|---|---|---|---|---|---|---|
| agreement (mV), silent set of 9da2303 and full set of 9c57efd | 0, 1.04 | 1.04, 1.04 | 1.04, 1.04 | 1.04, 0 | 2.08, 0 | 1.04, 1.04 | 0, 1.04 | 0, 0 |
| codes equal of 96, the same two runs | 53, 55 | 69, 69 | 41, 40 | 50, 48 | 38, 36 | 42, 41 | 29, 29 | 53, 59 |
| chop_step (step_deviation), the same two runs | | | | | -0.028, -0.036 | +0.242, +0.174 | +0.548, +0.503 | -0.160, -0.180 |

The agreement at the corners and samples is reported at its resolution of one code in 96 clocks (1.04 mV), and the row's bound is 4 mV. Both sets fit the same 22 clocks of the loop filter run. The full set takes the +1 and -1 levels from its 67 level clocks and reads OTA1's offset over the 71 clocks after the fitted ones, where the silent set took the fit's own +1 less -1 difference and read the offset over 24 zero clocks, so the offset moved by 0.2 to 0.7 uV at the corners and 0.5 to 1.4 uV at the samples (-1.2946, -0.3463, -0.6495 and +1.1370 mV there). The model's creep at code 10, which decides where the input on code 10's level leaves it, moved with the fit, so a code 11 and 9 pair fell one clock earlier or later within the 96 clocks at tt and ff_cold. The chopper step's deviation moved by at most 0.07 of the row's scale and stays within 0.51 of it.

## Sign-off run counted in CPU minutes

The sign-off run was held to a cap in CPU minutes, which did not hold across machines of this kind: a fresh clone of 9da2303 took 491 CPU minutes and 84.3 minutes of CI on a machine whose speed reference deck read 29.0 s, where the same decks had taken 271.9 CPU minutes and 43.2 minutes at 12.5 s. The run is now counted in MOSFET evaluations, each ngspice run's MOSFETs (the kit MOSFET instances of its run.sp, every subcircuit expanded) times its Newton iterations, which `benches/run_cost.py` prints for every run, bench and configuration at the end of `make test`. A fresh clone of 9da2303, its two signoff runs side by side as `make test` ran them, took at least 2270.5 million evaluations (its eight silent sets 365.3 million), with the same iterations in every bench as the clean-clone runs of 7b39000 and 0d4abe7. The merged bench removes the eight silent sets, and the clean-clone run of 9c57efd took at least 1905.6 million, 0.839 of it. The counts are least counts where a flash trip try stopped before it printed its iterations.

## Sign-off CPU read as zero and the data-weighted record run last

The first clean-clone run of the merged bench (e95b4ea) printed 0.0 CPU minutes for the sign-off, because `make test` piped the shell's `times` into awk, and a pipe runs the builtin in a subshell that has waited for no process. The times are now written to a file in the shell that ran the sign-off, and `benches/run_cost.py --times` reads them and prints the share of the cores. The same run gave the modulator configuration two of signoff's cores more than the machine has. signoff holds one core for a command bench, though the modulator bench runs up to five ngspice runs at once, and starts the benches in the order of the rows, so the decks ran one or two at a time beside the eight modulator benches, and the data-weighted record started 26 minutes in and ran alone for its last 8 minutes of the 34.3. With three times the machine's cores (clean-clone run of 9c57efd) every bench started within the first minutes, the sign-off kept 95.6 % of the cores busy and took 32.2 minutes.
