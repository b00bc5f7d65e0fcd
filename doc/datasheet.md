# 4-bit second-order delta-sigma modulator, IHP SG13G2

The modulator converts a differential input of +-0.8 V around 0.6 V into a 4-bit code at 8 MHz for a 125 kHz signal band (OSR 32). It is a fully differential, second-order switched-capacitor loop with a 15-comparator flash quantizer. The first integrator's sampling capacitor is its feedback DAC, eight three-level elements of 62.5 fF per side whose assignment rotates by one position every clock (dynamic barrel shifting), so the element mismatch error is moved out of the band. The first integrator's OTA is chopped at half the clock rate, which moves its offset and 1/f noise to 4 MHz. A second mode, data-weighted rotation (dwa_en high), shapes the element error to first order for a user who needs more mismatch suppression. A test mode freezes the rotation so that a tester can measure the eight elements. The IP runs from 1.08 to 1.32 V between -40 and 125 C.

You integrate the IP as `levels/modulator_core.spice` with the leaf cells under `cells/`, the allocation logic `rtl/allocation.sv`, and the drawn DAC1 (`layout/dac1.py`). The code stream is decimated outside the IP.

## Block diagram

```
 inp/inn -+-[DAC1: 8 x 62.5 fF, three-level, rotated, drawn]-+-[chop OTA1+CMFB]- I1 -[Ca2 1.25 pF]-+-[OTA2 + SC CMFB]- I2 -+
          |        ^                                         |     CI1 = 2.5 pF                     |     CI2 = 1 pF         |
          |        |   half element (31.25 fF, +1) ----------+        [DAC2: 4-bit binary, shared top plates]-+            |
          |   dac1_drive (phase 2d gating)                                       ^                                       v
          |        ^                                                      bin[3:0] (plain)      15 offset-storage comparators
          |   p/n/z x 8 (rotated)                                                |              with SR latches on the
          |        +---------- allocation logic (SystemVerilog) <---------------------------------- rppd ladder: therm[14:0]
          |                     plus and minus pointers with reset synchroniser, freeze, ptr_set, chop_en, dwa_en, code[3:0], ptr[2:0], chop to OTA1
```

The output code n (0 to 15) is the number of comparators above their threshold and stands for the input-referred level (n - 7.5) x 0.1 V. The signal transfer function is z^-2 and the noise transfer function (1 - z^-1)^2.

DAC1's elements are the input sampling capacitors, so at every phase 1 rise the input pins see the elements that phase 2 left on the references: up to about 0.4 pC per side, depending on the previous code. Every figure below holds for a source impedance of at most 100 Ohm per side, which is what the benches drive the input through. A larger source impedance, or a driver that cannot settle that charge within the 60 ns of phase 1, is not covered by these figures.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | analog in | differential input, 0.6 V common mode, +-0.8 V full scale, sampled at the end of phase 1, from a source of at most 100 Ohm per side |
| vrefp, vrefn | analog in | references, 1.0 V and 0.2 V, each from a source of at most 10 Ohm |
| ibias | analog in | bias current, 10 uA into the pin |
| phi1_in, phi1d_in, phi2_in, phi2d_in | clock in | four non-overlapping phases at 8 MHz (see Timing) |
| phi1h_in | clock in | the flash's handover phase, 10 ns after the phase 1 rise to 20 ns before its fall (see Timing) |
| rst_n | digital in | active-low reset of the element pointer and of chop |
| chop_en | digital in | high for normal operation: OTA1 is chopped. Low holds the chopper straight, for characterisation. Passes a two-flop synchroniser |
| dwa_en | digital in | low for dynamic barrel shifting (the default), high for data-weighted rotation (see Data-weighted rotation). Passes a two-flop synchroniser |
| code3..code0 | digital out | output code, valid from 30 ns after each phase 1 rise to the next rise |
| ptr2..ptr0 | digital out | element pointer of the current clock, the plus pointer in data-weighted rotation |
| vdd, vss | supply | 1.08 to 1.32 V |

### Test-mode pins

| Pin | Direction | Function |
|---|---|---|
| freeze | digital in | high: the pointer loads ptr_set and holds it; passes a two-flop synchroniser |
| ptr_set2..ptr_set0 | digital in | frozen pointer position 0 to 7; passes a two-flop synchroniser |

## Timing

The phases come from the host with 0.2 ns edges. Phase 1 and phase 1d rise together, and phase 1d falls 1 ns after phase 1. Phase 2 and phase 2d follow 2.5 ns after phase 1 falls in the same pattern. The handover phase rises 10 ns after phase 1 and falls 20 ns before it, so that the flash hands its input capacitors from I2 to the taps only once its SR latches hold the decision.

| Event (ns from the phase 1 rise) | Action |
|---|---|
| -2.5 | phase 2 falls, I2 is final with the flash's input capacitors still on it |
| 0 | the comparators strobe on I2, the pointer register advances and chop toggles |
| 0 to 8 | the StrongARM latches decide, the SR latches update therm[14:0] |
| 8 to 30 | the logic settles the DAC controls and code[3:0] |
| 10 | the handover phase rises: the input capacitors leave I2, the latches reset, the taps join and the gain stages are auto-zeroed |
| 0 to 60 | DAC1 and Ca2 sample, the half element and DAC2 reset |
| 40 to 61 | the input clamps open (40, handover phase fall), then the output clamps (60, phase 1 fall), then the taps leave (61, phase 1d fall) |
| 62.5 to 122.5 | both integrators integrate with the flash's input capacitors on I2, the chopper's master latch takes chop |
| 122.5 to 123.5 | the chopper's quads change state (phase 2 low, phase 2d high), before the next phase 1 |

Clock n of a record is the n-th phase 1 rise after rst_n rises. Its code is decided on I2 of clock n - 1, and the input sampled in clock n reaches the code of clock n + 2.

rst_n clears the pointer at once, and its release reaches the pointer through a two-flop synchroniser on phase 1. The freeze and ptr_set synchronisers are not reset. A change of freeze or ptr_set that clock k samples acts at clock k + 2.

| Clock n | 1 | 2 | 3 | 4 | n >= 3 |
|---|---|---|---|---|---|
| pointer, normal mode | 0 | 0 | 1 | 2 | (n - 2) mod 8 |
| pointer, freeze held through reset | 0 | 0 | ptr_set | ptr_set | ptr_set |
| chopper state (1 crossed), chop_en held high | 0 | 0 | 0 | 1 | (n - 3) mod 2 for n >= 4 |

With dwa_en held high through reset, both pointers of data-weighted rotation leave reset in the same way, and each then moves by the elements of its sign that the clock before gave out. c(n) is the code of clock n.

| Clock n, dwa_en held high through reset | 1 | 2 | 3 | n >= 3 |
|---|---|---|---|---|
| plus pointer P (ptr) | 0 | 0 | max(c(2) - 8, 0) | (P(n - 1) + max(c(n - 1) - 8, 0)) mod 8 |
| minus pointer M | 0 | 0 | max(8 - c(2), 0) mod 8 | (M(n - 1) + max(8 - c(n - 1), 0)) mod 8 |

A change of dwa_en that clock k samples changes the mapping from clock k + 1 on, with the pointers that the old mode gave, and the pointers move by the new mode's rule from clock k + 2 on. Barrel shifting keeps M equal to P, so data-weighted rotation starts from the barrel pointer and barrel shifting resumes from P. Every pointer value gives a code its own element count, so a change of mode at any clock never gives a wrong level. freeze overrides both modes, so the element test is the same in either.

### Chopper

OTA1 sits between two switch quads, one between the virtual grounds and its inputs and one between its outputs and I1, with CI1, the output load, the CMFB and Ca2 outside them. The logic toggles chop with the pointer, within 15 ns of the phase 1 rise. The chopper takes chop through a master latch open in phase 2 and a slave latch open from the phase 2 fall to the phase 2d fall, so the quads change state in the gap before the next phase 1, when the virtual grounds are settled from the integration, and clock n runs in the state of chop of clock n - 1. The enables of the two quads break before they make, with a gap of 0.16 to 0.41 ns at half the supply from ff_cold to ss_cold (scratch transients of the schematic chopper, not a sign-off bench). At each toggle I1 steps by about 2 (1 + Cp/CI1) times OTA1's offset and settles in phase 1 before Ca2 samples it. The chopper moves OTA1's offset and 1/f noise to 4 MHz, and its switches add their own white noise (chopper_noise_uv below).

You hold chop_en high in normal operation and during the element test. With chop_en low the chopper stays straight, and the modulator then carries OTA1's offset and 1/f noise in band, which the figures with the chopper off below show.

### Data-weighted rotation

Barrel shifting, the default, moves the element error to tones near fs/8 that the code modulates, and the code's own high-frequency content folds part of it back into the band. With the elements of the mismatch samples it removes 10.0 to 17.4 dB of in-band element error at -3 dBFS (clean-clone run of 967deaa). If you need more, hold dwa_en high. The logic then allocates by data-weighted rotation: the +1 elements of a code start at a plus pointer and the -1 elements at a minus pointer, and each pointer moves on by the elements that it gave out, so each sign uses every element equally to within one use and its error is first-order shaped. ptr shows the plus pointer. The pointers after reset and at a change of mode are given under Timing. freeze overrides both modes, so you measure the elements in the same way in either.

| Figure (model, the modulator bench's full set of block runs, clean-clone run of 967deaa) | Mode | tt | ss_hot | ss_cold | ff_cold | Samples 1 to 4 at tt |
|---|---|---|---|---|---|---|
| Element error suppression (dB), power mean over the eight frozen positions, signal bins left out | barrel shifting | 11.7 | 11.5 | 11.6 | 11.5 | 15.9, 11.3, 17.4, 10.0 |
| | data-weighted | 28.2 | 28.7 | 28.6 | 28.0 | 29.3, 28.5, 30.3, 27.2 |
| SNDR at -3 dBFS (dB), 20.1 kHz, own trip points and elements, no draws | barrel shifting | 78.9 | 78.6 | 78.4 | 78.6 | 79.0, 78.8, 78.8, 79.0 |
| | data-weighted | 79.0 | 78.6 | 78.1 | 78.6 | 78.8, 79.0, 78.8, 79.3 |
| Largest in-band element error over the DC sweep's inputs (uV rms) | barrel shifting | 5.6 | 5.0 | 5.1 | 6.1 | 12.8, 12.4, 12.9, 15.6 |
| | data-weighted | 1.3 | 1.2 | 1.2 | 1.4 | 3.1, 2.4, 4.5, 2.7 |
| Least margin of data-weighted rotation below barrel shifting over the sweep (dB) | own elements | 8.85 | 9.14 | 8.75 | 8.86 | 9.02, 9.93, 7.52, 11.12 |
| | lower of two drawn element sets | 3.93 | 3.81 | 4.12 | 4.01 | 4.14, 4.33, 3.06, 3.69 |

At the kit's mismatch the mode moves the SNDR by at most 0.3 dB, because element mismatch is a small part of the error at -3 dBFS (the modulator bench's error table). At DC inputs data-weighted rotation leaves idle tones. The DC sweep (129 inputs from -0.4 to +0.4 V: a 12.5 mV grid and 1 mV steps within 4 mV of each quantizer level, 16384 clocks an input with the model's noise, DC bins left out) shows them rising near mid-scale, where the codes give out few elements a clock, and just beside a level, where the loop's code pattern drifts slowly. The largest data-weighted figure is 1.1 to 1.4 uV at the corners and at most 4.5 uV at the samples. Data-weighted rotation stays 7.9 dB or more below barrel shifting at each of the 129 inputs with each corner's and sample's own elements, and 2.5 dB or more with two element sets drawn at the kit's unit sigma, so its margin over barrel shifting at a DC input depends on the die's elements. A whole-circuit DC record at tt with dwa_en high (+0.03 V, 80 clocks, transistors with the extracted DAC1) gave no pointer, element, code or chopper error against the allocation model rebuilt from its own codes.

![DAC1 element error against DC input in both modes](dc_sweep.png)

## Electrical characteristics

The figures come from the clean-clone `.ci/run` of commit 967deaa (`signoff run` on both configurations), and the logic's from the run of b6d7faf, whose RTL and flow have not changed. Min and max are over the four corners (and over the four mismatch samples where the condition says so), and typ is the tt figure.

| Parameter | Condition | Min | Typ | Max | Bound | Source |
|---|---|---|---|---|---|---|
| DC error (mV) | +0.25 V, mean of clocks 24 to 119, untrimmed, chopper residual included | 0.00 | 1.04 | 1.04 | at most 10 | extracted |
| DC error with mismatch (mV) | the same, four mismatch samples at tt | 0.00 | | 1.04 | at most 10 | extracted |
| Power (mW) | every bench source, bound at tt (1.2 V, 27 C) | 0.976 | 1.145 | 1.345 | at most 2.0 | extracted |
| Sine tracking (dB) | -3 dBFS at 125 kHz, 24 + 96 clocks | 58.4 | 58.4 | 58.4 | at least 40 | extracted |
| SNDR (dB) | -3 dBFS, the worst of ten tones from 10.13 to 120.00 kHz (41.63 kHz, whose third harmonic lands at the band edge, at every corner), 125 kHz band, four draws of trip points at 1 mV and of DAC2's units at the kit's sigma, decision noise included | 73.19 | 74.00 | 74.06 | at least 70 | model with the noise estimate |
| SNDR, chopper off (dB) | the same at the row's tone with chop_en low | 73.20 | 73.79 | 73.79 | reported | model with the noise estimate |
| SNDR, trip points at 0.5 mV (dB) | the same at the row's tone with the draws at the comparator's next bound | 73.53 | 74.18 | 74.18 | reported | model with the noise estimate |
| SNDR with mismatch (dB) | four mismatch samples at tt, the samples' own devices, the worst of the ten tones | 78.45 | | 78.78 | at least 70 | model with the noise estimate |
| Schreier figure of merit (dB) | SNDR + 10 log10(125 kHz / power) at the worst corner (ss_cold, 73.19 dB at the worst tone, 0.982 mW) | | 154.2 | | reported | model and extracted |
| Element error suppression by rotation (dB) | in band without the signal bins, power mean over the eight frozen positions against rotation | 11.5 | 11.7 | 11.7 | at least 20 (stretch) | model, extracted elements |
| Element error suppression, data-weighted rotation (dB) | the same with dwa_en high | 28.0 | 28.2 | 28.7 | at least 20 | model, extracted elements |
| Element error suppression, data-weighted rotation, with mismatch (dB) | the same, four mismatch samples at tt, the samples' own elements | 27.2 | | 30.3 | at least 20 | model |
| Pointer and element errors, data-weighted rotation | +0.03 V, 80 clocks at tt, dwa_en high, against the model rebuilt from the record's codes | | 0 | | 0 | extracted |
| Model against transistors (mV) | mean code of clocks 24 to 119, the model on the same full set of block runs as its SNDR | 0.00 | 0.00 | 0.00 | at most 4 | model and extracted |
| Chopper step, model less transistors over the larger of 5 % of the transistors' step and two of its uncertainties | I1 step at the toggles, +0.25 V, four mismatch samples at tt | -0.23 | | +0.47 | -1 to +1 | model and extracted |
| Model against transistors on the sine (dB) | decimated outputs, below the decimated sine | 53.3 | 53.3 | 53.3 | at least 34 | model and extracted |
| First integrator noise (uV) | in band, input-referred, OTA1 unchopped | 38.5 | 44.2 | 53.2 | reported | estimate from .noise |
| OTA1 white noise (uV) | in band, input-referred, with its straight chopper switches | 12.1 | 17.1 | 18.7 | reported | estimate from .noise |
| Chopper switch noise (uV) | in band, input-referred, part of the white noise above | 6.3 | 6.9 | 8.4 | reported | estimate from .noise |
| OTA1 flicker noise (uV) | K/f from 1 Hz to 125 kHz, input-referred, without chopping; chopping moves it to 4 MHz | 20.1 | 23.9 | 28.7 | reported | estimate from .noise |
| OTA1 offset sigma (mV) | 20 mismatch samples at tt, chopper held straight | | 0.59 | | at most 1.5 | schematic |
| First integrator settling (ns) | full-scale step to 0.1 % at clock 32, chopper toggling, the flash's input capacitors switched onto I2 | 21.3 | 25.8 | 31.1 | at most 50 | extracted |
| OTA1 DC gain (dB) | in its integrator network, chopper held straight | 72.2 | 77.1 | 80.1 | at least 55 | schematic |
| OTA1 gain at the -3 dBFS swing ends (dB) | outputs held at 0.475 and 0.725 V | 70.5 | 76.8 | 80.0 | at least 55 | schematic |
| OTA1 phase margin (deg) | worse of the two phase networks, quad-side wire loads | 68.0 | 82.0 | 82.0 | at least 60 | schematic |
| OTA2 DC gain (dB) | in its integrator network, the flash's front on I2 in phase 2, 0.55 pF output capacitors | 66.6 | 71.7 | 74.9 | at least 55 | schematic |
| OTA2 phase margin (deg) | worse of the two phase networks | 73.7 | 74.9 | 76.1 | at least 60 | schematic |
| Start-up (mV) | common-mode error in clock 40 from power-up, the flash without its latches | 12.2 | 13.3 | 17.9 | at most 25 | schematic |
| Comparator trip-point sigma (mV) | 20 mismatch samples at tt | 0.301 | 0.301 | 0.301 | at most 1 | schematic |
| Comparator decisions failed | 16 decisions at +-175 mV, 0.1 mV about its own trip points after full-scale steps, final 8 ns after the strobe | 0 | 0 | 0 | none | schematic |
| Comparator decision time (ns) | strobe to the SR latch's later crossing at 0.1 mV of overdrive | 4.38 | 4.55 | 5.30 | reported | schematic |
| Flash threshold gain | slope of the fifteen trip points against their thresholds, the second integrator settling into the flash, corners and four samples | 0.9961 | 0.9998 | 1.0051 | 0.98 to 1.02 | schematic with the extracted DAC1 |
| Comparator decision noise (mV) | rms of I2 a decision: the input clamps' kT/C, the gain stages' stored and present noise and the output clamps' kT/C | 0.805 | 0.982 | 1.167 | reported | .noise estimate |
| DAC2 weight error (%) | worst bit and side against its binary weight | 0.0004 | 0.0009 | 0.0009 | at most 0.2 | schematic |
| DAC2's in-band part with mismatch (uV) | -3 dBFS, each sample's own p-plus-n bits on the ideal loop of its own coefficients, the worst of the ten tones, four mismatch samples at tt | 7.05 | | 13.73 | at most 20 | model on the modulator bench's schematic DAC2 |
| Element recovery (%) | 16384-clock records at the level that each device's search chose, worst of eight injected sets on five devices with trip-point draws at 1 mV, 1/f noise | 0.0059 | 0.0070 | 0.0078 | at most 0.02 | model |
| Element recovery with mismatch (%) | the same on the four mismatch samples at tt, each at the level that its own search chose | 0.0040 | | 0.0041 | at most 0.02 | model |
| Devices refused by the element test | of 200 trip-point draws at 1 mV, no level of the sequence passing | 0 | 0 | 0 | none | model |
| Element recovery, chopper off (%) | the first draw with chop_en low | 0.0232 | 0.0271 | 0.0323 | reported | model |
| Logic setup slack (ns) | slow and fast corners, 5 % derate | 4.62 | 4.62 | 4.62 | at least 0 | routed logic |
| Logic hold slack (ns) | slow and fast corners, 5 % derate | 0.103 | 0.103 | 0.103 | at least 0 | routed logic |
| chop output delay (ns) | after the phase 1 rise, slow corner | | 0.90 | | at most 15 | routed logic |

The model SNDR includes fifteen random trip-point errors at the 1 mV bound of the comparator row and every DAC2 unit drawn at the kit's capacitor sigma (worst of four draws) at a corner, or the sample's own devices at a mismatch sample, each comparator's decision noise from the comparator noise block run, and the white noise of kT/C and of OTA1 and its chopper switches, and OTA1's 1/f noise and offset with the chopper's sign, from the .noise estimate and the loop filter run. kT/C (28.4 to 37.0 uV) and DAC2's drawn units (62.1 to 62.4 uV) are the largest parts of the error at the worst corner and tone, with quantisation at 22.6 to 23.9 uV, as the modulator bench's error table shows. At ss_cold and ff_cold the model also draws the static input nonlinearity and the +1 and -1 level difference that the loop filter run's level clocks measure. The element test refuses 0 to 0 of 200 devices at the comparator's 1 mV bound and none of the four mismatch samples. The OTA noise figures sense the charge that the units carry away when phase 2 opens.

Sources: *schematic* is a transistor-level simulation of the schematic netlists, *extracted* uses the extracted DAC1 (capacitance only) in the schematic of the rest, *model* is the behavioural model (`model/`) fed by block runs of the same corner's netlist, and *estimate* is a .noise analysis folded into the band, since ngspice has no periodic noise analysis and its devices are silent in a transient. Every model SNDR includes the OTA noise estimate.

## Measuring the elements

A tester measures the eight DAC1 elements at one DC level with chop_en high and the pointer frozen at each position in turn, and `model/procedure.py` recovers each element's error relative to their mean together with the modulator offset. The level is chosen on each device first, because the comparators' own trip-point errors set the code mix of a record, and a device whose comparators meet their row can leave one code bin so narrow that the eight records at +0.175 V do not determine the elements.

At one level every frozen position sees the same code mix, rotated, so the usage matrix of the eight records is circulant and its singular values are the magnitudes of the DFT of one record's element usage. One short record therefore tells whether a level will serve.

1. Hold freeze high with ptr_set at 0 and release rst_n. Apply +0.175 V differential DC around 0.6 V and record code[3:0] and ptr[2:0] of 1088 clocks after the release.
2. Run `python3 -m model.procedure --check RECORD`. It prints the smallest singular value and exits 0 when it is at least 0.4, and 3 when it is not. A bad record exits 1.
3. If the check fails, take the next level of the sequence +0.175, -0.175, +0.275, -0.275, +0.375 and -0.375 V and repeat from step 1. Every level lies halfway between two quantizer levels, so the input sets the mix of the two codes. On a quantizer level the loop's limit cycles set it instead, and the recovery depends on the device's offset and noise. A device that no level passes is refused.
4. At the chosen level, hold freeze high and ptr_set at the first position, then release rst_n (or change ptr_set while frozen and wait two clocks).
5. Record code[3:0] and ptr[2:0] of 16384 clocks after the release, clock 1 first, in the record format below.
6. Repeat steps 4 and 5 for the other seven positions.
7. Run `python3 -m model.procedure RECORD ... --output results.md` on the eight records, in any order.

### Record format

A record holds one DC conversion with the pointer frozen at one position. You write it as a plain text file with a header, a column line and one line per clock:

```
# DAC1 frozen-pointer record, device 12, ptr_set 3
input_v 0.175
clocks 16384
clock code ptr
1 7 0
2 8 0
3 9 3
...
16384 9 3
```

Lines that begin with `#` are comments and are allowed in the header only. The header must hold each of these keys exactly once, in any order:

| Key | Value |
|---|---|
| input_v | DC input of the record in volts, differential (decimal number) |
| clocks | number of clock lines that follow (positive integer) |

The line `clock code ptr` ends the header. Every line after it holds three integers separated by white space: the clock number, the code output (0 to 15) and the ptr output (0 to 7) of that clock. Clock 1 is the first phase 1 rise after rst_n rises, and the clock numbers must run 1, 2, 3 and so on up to the value of `clocks`. Blank lines are allowed at the end of the file only.

Clocks 1 to 64 are settling clocks. They cover the release sequence and the start of the loop. If you hold freeze through reset, the pointer settles at clock 3, and a freeze or ptr_set change that clock 63 or an earlier clock samples still leaves every clock from 65 on at one position. The ptr output must be the same from clock 65 to the end of the record, and that value is the record's position. A record needs at least 1088 clocks.

The procedure refuses with a message and a non-zero exit, writing nothing, a record that breaks a rule above, two records at one position or a missing position, a usage matrix whose smallest singular value is below 0.3 (which refuses +0.05 V, where every element sits at zero), and an `--output` that names one of the records. The check mode reads the same format and refuses a bad record in the same way. The element errors are given in % of the mean element and sum to zero. The offset is input-referred in mV, such that the DC input plus the offset equals the record's mean DAC1 level with a nominal 0.05 V half element, so an error of the half element shows up in the offset.

The procedure weights each record's settled clocks evenly, with raised-cosine ends of one eighth of the record each, so that the ends of the loop's shaped quantization error cancel and the white noise averages almost as in a plain mean. On records of an ideal loop (`tests/record_writer.py`: ideal integrators and trip points, 0.215 mV of white input noise a clock), the procedure recovers every injected set within 0.0054 % of a unit element, and within 2.3e-6 % with the noise off, and the smallest singular value at +0.175 V is 0.49 to 0.50 (about 0.003 at +0.05 V), from `python3 -m pytest -s tests/test_procedure.py` on a025cbb. These are ideal-loop figures of the procedure's arithmetic. The recovery that you can expect of the circuit is the element recovery row above, whose model records carry the measured white and 1/f noise of the first integrator.

## Area

| Block | Area |
|---|---|
| DAC1 with its switches, drawn | 7445 um2 |

![DAC1 layout](dac1_layout.png)

## Plots

The plots come from `python3 doc/plots.py build/signoff/modulator` on the modulator bench's block runs of the clean-clone run of 967deaa. The spectrum is that of the worst corner's worst tone and draw. The DC sweep plot under Data-weighted rotation draws the modulator bench's sweep files of that run at the worst corner (ss_hot) and at the mismatch sample whose elements spread the most (sample 3). The amplitude plot runs the model at the worst corner and its worst trip-point draw, with the element capacitances of the mismatch sample whose elements spread the most, with the chopper on.

![Model output spectrum](spectrum.png)

![DAC1 element error with rotation and frozen](mismatch.png)

![Model SNDR against input amplitude](amplitude.png)

![First integrator settling](settling.png)
