# Design failures

Each entry is a failure met while the modulator was designed, with its cause and the fix that was made.

## Whole-circuit operating point did not converge

With every phase low at time zero, each switched-capacitor node of both integrators floated, so gmin and source stepping failed and ngspice fell back to a transient operating point. The XSPICE event loop repeated that fallback for every event iteration (16 times), and the run spent minutes before its first time step. The whole-circuit benches now start from `uic` with the floating virtual grounds set by `.ic` to the OTA input common mode.

## Transient took four times its time-step budget

The first whole-circuit run took 1115 time points a clock at `method=gear reltol=1e-4`, against a budget of 250. Almost every point sat within 3 ns of one of the six phase edges, where the breakpoints of the sources and bridges restart the step at a tenth of the edge. Trapezoidal integration at the default `reltol=1e-3` took 425 points a clock on the same circuit.

## d_cosim port wider than 32 bits hung ngspice

ngspice's Icarus link handles at most 32 bits a port, and a 35-bit output vector hung the simulator until its time-out. The cosimulation wrapper now has two output vectors, 24 bits for the element controls and 11 bits for bin, code and ptr.

## d_cosim path lost its case

ngspice lower-cases string parameters, so `$ROOT` reached Icarus as `$root`. The sign-off tool substitutes the path before ngspice reads it. A plain ngspice run needs a link named `$root` to the project root in its own folder, which the logic test makes.

## Missing cosimulation object went unnoticed

When the vvp file is missing, d_cosim prints "Unable to open input file" and ngspice still exits 0. The logic test searches the log for that message and fails on it.

## Comparator decisions depended on the previous one

With the NAND SR latch wired straight to the StrongARM outputs, the stored state coupled back into the latch nodes and gave 1.6 mV of hysteresis at tt, so repeated 1 mV decisions failed. The latch-node transistor now sits at the bottom of each NAND's NMOS stack, which leaves at most 0.24 mV at ss_hot.

## Comparator offset above its target

With 1 um by 0.4 um input devices the trip point has a sigma of 15.9 mV at tt (20 fixed-seed mismatch samples), against an aim of 3 mV. Meeting 3 mV needs about 7 um2 a device and 1.2 pF on each OTA2 output instead of 75 fF. The input devices were kept small because the loop shapes quantizer errors by the second-order noise transfer function.

## Whole circuit stopped on a time step at ss_hot

Started from discharged capacitors with the supply and references stepped to their full value, trapezoidal integration at ss_hot stopped with "timestep too small" 31 ns into the run. The harness now ramps the supply, both references and the bias supply over the first 50 ns, ahead of the reset release at 60 ns, and the same run then passed 12 clocks at 307 time points a clock.

## Unmeasured codes looked like a record

`vector(120)` in ngspice holds 0, 1, 2, ... rather than zeros, so when every code measure failed after the stopped run the deck printed a record of ascending numbers and a mean code of 71.5. The code vectors now start at zero, and a failed measure is an ngspice error that voids the run.

## Comparator kickback moves I2 as the flash decides

At the phase 1 rise the fifteen comparators turn on together, and in the tt DC run I2's common mode fell by 45 mV and its differential value by 5 mV within 1 ns, while the latches decided. Codes 10 and 11 then changed over near 88 mV of I2 instead of the 75 mV threshold. The loop shapes such threshold errors like quantization noise, so the first cut keeps the comparator as it is. The kickback is a candidate for a preamplifier or for input devices behind a cascode in a later revision.

## Plain folded cascode short of the gain row

With the kit's NMOS intrinsic gain of about 20 to 35 at L up to 1 um, a plain folded cascode reached only 54 to 57 dB at ss_hot, even with ideal cascode biases. The NMOS cascodes are now regulated by one-transistor boosters, which gives 64.9 dB (OTA1) and 66.6 dB (OTA2) at ss_hot.

## Wide single finger lost its current

A single sg13_lv finger 60 um wide carried 0.34 uA instead of 32 uA. The OTA keeps every finger at 10 um or less.

## OTA2 phase 1 margin below 60 degrees

Without load capacitance of its own, OTA2 reached 54 degrees in its phase 1 network (beta near 0.9, 0.3 pF), where its crossover is highest. Each OTA output now carries 0.25 pF to vss, which gives at least 66 degrees at every corner.

## Start-up common-mode error at ff_cold

The start-up bench read 26.8 mV of common-mode error in clock 40 at ff_cold against the 25 mV bound, while the settled error at the end of each phase was 10.3 mV. Waveforms of the same run showed the peaks on I1 at the phase 1d rise and on I2 at the phase 2 rise. Delaying phase 1d by 1 ns moved the I1 peak with it, and halving sampler2's 12 um input gates took the I1 peak from 28.3 to 19.7 mV (trapezoidal scratch runs), so the cause is the channel and overlap charge of Ca2's sampling gates, which reaches I1 through Ca2 when they turn on. The I2 peak comes from sampler2's phase 2 top-plate gates kicking OTA2's input common mode. The input gates are now 8 um (7.6 kOhm worst, 6.3 time constants in 60 ns) and the top-plate gates 2 um (1.4 kOhm worst), which gives 22.0 mV at ff_cold and at most 21.0 mV elsewhere.

## Leakage currents counted as 1/f^2 noise

The first .noise estimate of the first integrator gave 406 uV sampled in phase 2 and 293 uV directly in band, most of it from the PSP gate and junction current parts of the OTA input devices and the top-plate switch. In the static network these currents charge a virtual ground whose only DC path is a noiseless 1 GOhm resistor, so .noise integrates them on CI as 1/f^2 from 1 Hz. In the clocked integrator only the charge of one clock counts. The estimate now leaves those parts out of the sums and adds the shot noise of the measured leakage per clock, which is below 1 uV.

## Device totals of the noise summary

The per-device totals that ngspice prints for the kit's OSDI devices in the integrated noise plot are the drain noise part scaled by 1e10, while the parts themselves add up to the circuit total. The estimate sums the parts.
