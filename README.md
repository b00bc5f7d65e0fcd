# 4-bit second-order delta-sigma modulator on IHP SG13G2

This IP is the readout converter of a sensor chip. It is a fully differential, second-order, switched-capacitor delta-sigma modulator with a 4-bit flash quantizer, built on the IHP SG13G2 kit with sg13_lv transistors, cap_cmim capacitors and rppd resistors. It is specified for 70 dB SNDR in a 125 kHz band at an 8 MHz clock (OSR 32), from 1.08 to 1.32 V and from -40 to 125 C. Full scale is +-0.8 V differential around 0.6 V.

The first integrator's sampling capacitor is also its feedback DAC, split into eight 62.5 fF three-level elements per side. The allocation logic rotates the elements by one position every clock (dynamic barrel shifting), which moves the element mismatch error out of the signal band. A second mode, data-weighted rotation (dwa_en high), moves a plus and a minus pointer by the elements that each sign gave out, which shapes the element error to first order. A test mode freezes the rotation at a chosen position so that a tester can measure the elements. The DAC array with its switches is drawn, and the whole circuit runs on its extracted netlist.

## Block diagram

```
 inp/inn -+-[DAC1: 8 x 62.5 fF, three-level, rotated, drawn]-+-[chop OTA1+CMFB]- I1 -[Ca2 1.25 pF]-+-[OTA2 + SC CMFB]- I2 -+
          |        ^                                         |     CI1 = 2.5 pF                     |     CI2 = 1 pF         |
          |        |   half element (31.25 fF, +1) ----------+        [DAC2: 4-bit binary, shared top plates]-+            |
          |   dac1_drive (phase 2d gating)                                       ^                                       v
          |        ^                                                      bin[3:0] (plain)      15 offset-storage comparators
          |   p/n/z x 8 (rotated)                                                |              (40 fF inputs, two stages, StrongARM
          |        +---------- allocation logic (SystemVerilog, d_cosim) <------------------------ and SR latches) on the rppd ladder: therm[14:0]
          |                     plus and minus pointers with reset synchroniser, freeze, ptr_set, chop_en, dwa_en, code[3:0], ptr[2:0], chop to OTA1
```

Both integrators sample on phase 1 and integrate on phase 2. With a1 = b1 = 0.2, a2 = 1.25, b2 = 0.5 and a quantizer gain of 4, the noise transfer function is (1 - z^-1)^2 and the signal transfer function is z^-2. The output code n (0 to 15) is the number of comparators above their threshold and stands for the input-referred level (n - 7.5) x 0.1 V.

## Results

Every figure below comes from the clean-clone `.ci/run` of commit 967deaa, which runs `signoff run` on both configurations, unless a table names another run, and the cost section gives its cost. The flash in it is the offset-storage flash (see Blocks), whose comparator row holds 1 mV, and the model draws its trip points at that bound with each comparator's decision noise. The handover phase's buffer sits in the flash drive, so the four mismatch samples keep the dies of every block but the flash. The benches whose decks did not change (ota1_loop, ota1_offset, int1_noise, chopper_toggle, dac2_weights and the logic) printed the figures of the run of 9c57efd. In the run of 967deaa the dac1 configuration ended SIGNOFF PASS. The modulator configuration ended SIGNOFF PASS: 46 of its 46 spec items passed, with the stretch rows reported and nothing on the pending list under its checks, and its faults group caught all 7 planted faults. Each row says whether its figure comes from the schematic, the extracted DAC1 in the schematic of the rest, the behavioural model or a .noise estimate. Only a run whose last line is `SIGNOFF PASS` is signed off.

### Drawn DAC1 (extracted)

The dac1 configuration ended SIGNOFF PASS: no DRC violations in the kit's KLayout deck, an LVS match, capacitance-only extraction, and the planted layout fault (one n unit drawn at half size) caught by LVS.

| Row | Bound | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| int1_settle (ns to 0.1 %, extracted, chopper driven as the logic drives it, step at clock 32, the flash's input capacitors switched onto I2 as an equivalent) | at most 50 | 25.8 | 30.1 | 31.1 | 21.3 |
| I1 common mode at the step (mV, reported) | | 610.4 | 610.1 | 605.6 | 614.0 |
| dac1_area (um2, drawn) | reported | 7445 (99.35 x 74.94 um) | | | |

### Whole circuit (transistors with the extracted DAC1, chop_en high)

| Row | Bound | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| dc_error (mV, +0.25 V DC, mean of clocks 24 to 119) | at most 10 | 1.04 | 1.04 | 0.00 | 0.00 |
| dc_error_mismatch (mV, four samples at tt) | at most 10 | 0.00, 0.00, 1.04, 0.00 | | | |
| power (mW, every bench source) | at most 2.0 | 1.145 | 0.976 | 0.982 | 1.345 |
| sine_tracking (dB, -3 dBFS at 125 kHz, 24 + 96 clocks) | at least 40 | 58.4 |  |  |  |
| sine_agreement (dB, model against transistors on the decimated sine) | at least 34 | 53.3 |  |  |  |
| model_agreement (mV, model against transistors over clocks 24 to 119, the modulator bench's full set of block runs) | at most 4 | 0.00 | 0.00 | 0.00 | 0.00 |
| pointer_dc, code_dc, elements_dc, chopper_dc (clocks off their checks; also 0 in the four samples) | 0 | 0 | 0 | 0 | 0 |
| pointer_sine, elements_sine, chopper_sine | 0 | 0 |  |  |  |
| clocks two or more codes from code 10, transistors and model (reported) | | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| I1 across the gap and phase 1, mean of both toggle directions, transistors (uV, reported; the model's is 0) | | -46.7 | -106.9 | -81.3 | -101.8 |
| I1 in phase 2 of the code 10 clocks, transistors and model (uV, reported) | | +1.9, +69.3 | +138.4, +72.7 | +127.2, +123.0 | +101.8, +73.0 |

At the four mismatch samples at tt the modulator bench's full set of block runs draws the circuit's own devices (see Behavioural model), and the bench compares the model with the transistors as at a corner, clock by clock on the codes and on I1 from clock 24 on. It also compares the chopper's I1 step across each toggle, which in the model is 1 + Cp/CI1 times the change of OTA1's offset, against the transistors' step and its uncertainty. The agreement of the mean codes is reported there, and the agreement row is judged at the corners.

| Figure | Bound | Sample 1 | Sample 2 | Sample 3 | Sample 4 |
|---|---|---|---|---|---|
| OTA1's offset in the full set's loop filter block run (mV) | | -1.2946 | -0.3462 | -0.6494 | +1.1359 |
| I1 step straight to crossed, transistors and model (uV) | | -2637.42, -2617.64 | -684.09, -700.11 | -1295.31, -1313.07 | +2323.97, +2296.90 |
| transistors' step uncertainty (uV, standard error of the toggle steps about each direction's mean) | | 5.29 | 6.12 | 6.87 | 6.35 |
| chop_step (step_deviation: model step less the transistors', over the larger of 5 % of it and two uncertainties) | -1 to +1 | -0.150 | +0.468 | +0.274 | -0.233 |
| step_ratio (model step over the transistors', reported) | | 0.993 | 1.023 | 1.014 | 0.988 |
| mean code agreement (mV, reported) | | 1.04 | 1.04 | 1.04 | 1.04 |
| codes equal in clocks 24 to 119 (reported) | | 47 | 40 | 36 | 57 |
| clocks two or more codes from code 10, transistors and model (reported) | | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| I1 across the gap and phase 1, mean of both toggle directions, transistors (uV, reported; the model's is 0) | | -47.0 | -46.1 | -66.5 | -76.8 |
| I1 in phase 2 of the code 10 clocks, transistors and model (uV, reported) | | +35.3, +120.4 | +12.9, +104.5 | +9.9, +113.2 | -1.2, +47.2 |

The model's step follows the transistors' within 2.3 %, and within 0.47 of the row's scale at every sample. Before the block runs drew the circuit's own devices, the static offset of the OTA transfer run (+0.78 and +0.91 mV at samples 1 and 2) gave the step the wrong sign, and the trip search's flash was another than the circuit's: at sample 1 the circuit's own comparators 8 and 9 sit near +37.5 and +43.1 mV (bracketed from its decisions in a scratch run of 8bd0ac1), where the unaligned trip search measured +29.8 and +53.0 mV and the model left code 10 in 1 clock of 96 against the transistors' 22. With the StrongARM flash the aligned search put them at +37.08 and +42.86 mV, and the model left code 10 in 15 clocks at sample 1 against the transistors' 22 (clean-clone run of 9c57efd). At ss_cold and ff_cold, where there is no mismatch, the input sits exactly on code 10's level, so the count follows how fast I1 creeps at code 10 and on which side of comparator 8's trip point the clock after a code 11 lands I2. The model creeps about 70 uV a clock faster, about 30 uV of it a kick of the chopper's toggles that the loop filter run, which holds the chopper straight, does not see. Moved by that much, the model's worst SNDR changed by at most 0.15 dB and its overload margin by about its own spread over noise seeds (scratch runs, see the failure notes), so the kick is not drawn in the model.

The DC error includes the chopper's residual offset, and its resolution is 1.04 mV, one code in the 96-clock mean. The whole-circuit DC transients ran at xtrtol 7 with 220.2 to 235.4 time points a clock, against 165.5 to 196.9 with the StrongARM flash (run of 9c57efd), and each reached its last clock on its first try but these, which stopped on "timestep too small" and reached its last clock on the try with a 0.1 ns first step: ss_hot. The sine run starts with a 0.1 ns first step and took 235.5 time points a clock. The chopper cell's own toggle bench (chopper_toggle, schematic) read 0 clocks off chop at every corner.

### Blocks (schematic)

| Row | Bound | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ota1_gain (dB, chopper held straight) | at least 55 | 77.1 | 72.2 | 76.2 | 80.1 |
| ota1_pm (deg, with the integrator's quad-side wire loads) | at least 60 | 82.0 | 82.0 | 68.0 | 81.6 |
| ota1_cm_pm (deg) | at least 60 | 96.9 | 97.0 | 93.6 | 97.3 |
| ota1 common-mode crossover (MHz, the lower network, reported) | | 3.30 | 2.56 | 4.25 | 3.95 |
| ota1_swing_gain (dB, worse -3 dBFS swing end) | at least 55 | 76.8 | 70.5 | 75.4 | 80.0 |
| ota2_gain (dB, phase 2 network with the flash's front on I2, both with the 0.55 pF output capacitors) | at least 55 | 71.7 | 66.6 | 71.6 | 74.9 |
| ota2_pm (deg) | at least 60 | 74.9 | 75.3 | 76.1 | 73.7 |
| ota2_cm_pm (deg) | at least 60 | 90.0 | 90.6 | 90.8 | 89.6 |
| ota2 common-mode crossover (MHz, the lower network, reported) | | 22.8 | 17.2 | 28.5 | 28.3 |
| startup (mV, worst common-mode error in clock 40, chopper toggling, the flash without its latches) | at most 25 | 13.3 | 12.2 | 14.3 | 17.9 |
| chopper_toggle (clocks whose quads do not pass in the state of chop of the clock before) | 0 | 0 | 0 | 0 | 0 |
| ota1_offset (mV, sigma of 20 samples at tt, chopper held straight) | at most 1.5 | 0.59 |  |  |  |
| comparator_offset (mV, trip-point sigma of 20 samples at tt) | at most 1 | 0.301 |  |  |  |
| comparator_check (decisions failed of 16, 0.1 mV about the comparator's own trip points after full-scale steps, final 8 ns after the strobe) | 0 | 0 | 0 | 0 | 0 |
| slowest 0.1 mV decision (ns, strobe to the SR latch's later crossing, reported) | | 4.55 | 5.13 | 5.30 | 4.38 |
| dac2_weights (%, worst bit against its binary weight) | at most 0.2 | 0.0009 | 0.0008 | 0.0007 | 0.0004 |
| int1_noise (uV in band, estimate from .noise) | reported | 44.2 | 53.2 | 43.1 | 38.5 |
| ota_white_uv (uV in band, OTA1 and its straight switches, white part) | reported | 17.1 | 18.7 | 12.1 | 16.1 |
| chopper_noise_uv (uV in band, the chopper's switches alone) | reported | 6.9 | 8.4 | 6.3 | 6.5 |
| ota_flicker_k (1e-10 V^2, OTA1's K/f density, chopped to 4 MHz in the model) | reported | 0.485 | 0.703 | 0.394 | 0.343 |
| ota_flicker_uv (uV, K/f from 1 Hz to 125 kHz, without chopping) | reported | 23.9 | 28.7 | 21.5 | 20.1 |
| referral check (%, the check source's reading against (C + Ctw)/Cs of its density) | within 1 | -0.017 | -0.030 | -0.019 | -0.012 |

These noise figures sense the charge that the units carry away, where the earlier ones sensed the charge on CI1 and so also counted the OTA's own input and quad capacitance: in the clean-clone run of 9995a48 the same networks read 68.8, 68.4, 53.7 and 88.6 uV in all and 33.8, 35.4, 25.7 and 33.5 uV of OTA white noise, about 1.6 to 2 times the figures above in amplitude. The first OTA1 measured 38.8, 38.8, 26.0 and 39.0 uV of white noise and 1.90, 2.50, 1.43 and 1.51e-10 V^2 of flicker coefficient at the same corners on the old referral (clean-clone run of 3e1745e). The redesigned OTA1 alone gave 27.2 uV at tt and 27.4 uV at ss_hot before its chopper was placed, and the chopper's switches add the rest. The CMFB's larger share and the replica that sets its reference took the start-up error at ss_cold from 32.7 mV (clean-clone run of 28adc73) to the figure above.

### Model (the modulator bench's full set of block runs of each corner's netlist)

| Row | Bound | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| model_sndr (dB, chopper on, worst of ten tones and four draws of trip points at 1 mV and DAC2 units at 0.222 %, decision noise and the noise estimate included) | at least 70 | 74.00 | 73.87 | 73.19 | 74.06 |
| the tone that set the row (kHz) and the margin on 70 dB (dB) | | 41.63, 4.00 | 41.63, 3.87 | 41.63, 3.19 | 41.63, 4.06 |
| model_sndr_76 (dB, stretch) | at least 76 | 74.00 | 73.87 | 73.19 | 74.06 |
| SNDR with the chopper off at the row's tone (dB, reported) |  | 73.79 | 73.50 | 73.20 | 73.75 |
| SNDR with the draws at 0.5 mV at the row's tone, chopper on (dB, reported) |  | 74.18 | 73.99 | 73.53 | 74.12 |
| threshold_gain (slope of the flash trip run's fifteen trip points against their thresholds; the samples 0.9961, 1.0014, 1.0051, 0.9986) | 0.98 to 1.02 | 0.9998 | 0.9983 | 0.9984 | 0.9996 |
| comparator decision noise (mV rms of I2 a decision, from the comparator noise block run, reported) |  | 0.982 | 1.167 | 1.009 | 0.805 |
| mismatch_suppression (dB, stretch, power mean over the eight frozen positions, signal bins left out) | at least 20 | 11.7 | 11.5 | 11.6 | 11.5 |
| lowest frozen position (dB, reported) |  | 6.9 | 6.6 | 6.8 | 6.4 |
| highest frozen position (dB, reported) |  | 14.5 | 14.2 | 14.4 | 14.2 |
| element_test_refused (draws of 200 at 1 mV that every level refuses) | at most 0 | 0 | 0 | 0 | 0 |
| calibration (%, worst recovered element error of eight sets on the SNDR row's four draws and the worst-conditioned accepted draw, each at its chosen level, chopper on) | at most 0.02 | 0.0070 | 0.0078 | 0.0059 | 0.0065 |
| element recovery with the chopper off (%, the first draw, reported) |  | 0.0271 | 0.0323 | 0.0244 | 0.0232 |
| I2 margin to the flash's overload edges, OTA1 offset at 3 sigma (mV, reported) |  | -3.3 | -4.4 | -2.1 | -3.0 |
| SNDR with OTA1's offset at 3 sigma (dB, 20.1 kHz tone, no draws, reported) |  | 79.2 | 78.3 | 78.2 | 78.6 |

The model's figures rest on the corrected measures: the OTA's noise referred through the units' charge, the I1 step with the capacitance outside the input quad (k = 1.010 to 1.012), OTA1's offset as the loop filter run holds it, the +1 and -1 element levels and the square part from the level clocks, and trip points resolved to 0.5 mV. The OTA transfer tables are read about each OTA's own offset at its centred common mode, DAC2's weights follow their own block run, and kT/C takes the top-plate wiring. At a corner each of the four draws also draws every DAC2 unit at the kit's sigma, so DAC2's random mismatch reaches the SNDR and the error table there. The level groups over partitions of the eight elements in both orders give the +1 and -1 difference, a constant rest and a square part. At ss_cold and ff_cold the square part stands at 3.6 and 3.1 of its uncertainties, so the model draws it as a cubic input term and takes the difference, at its cubic reading, beside it; ss_cold fell from 75.9 to 73.7 dB with both drawn, where before it had left both out. At tt, ss_hot and the four samples neither part stands out.

| Element level clocks (uV, model's block runs) | tt | ss_hot | ss_cold | ff_cold | Sample 1 | Sample 2 | Sample 3 | Sample 4 |
|---|---|---|---|---|---|---|---|---|
| +1 less -1 an element, the two orders | +0.761, -0.871 | +1.415, +1.487 | -7.541, -5.401 | -5.112, -4.801 | -0.763, +3.380 | -1.413, -2.798 | -0.687, -1.208 | -0.872, -2.785 |
| difference and its uncertainty | -0.055, 1.796 | +1.451, 1.035 | -6.471, 1.519 | -4.956, 1.072 | +1.308, 2.901 | -2.106, 2.004 | -0.948, 1.442 | -1.828, 2.019 |
| square part a pair of level clocks per element squared, and its uncertainty | -0.004, 0.173 | -0.124, 0.101 | +0.559, 0.156 | +0.327, 0.104 | -0.160, 0.261 | +0.201, 0.199 | +0.027, 0.143 | +0.108, 0.183 |
| rest a pair of level clocks | -3.55 | -0.68 | +36.39 | +5.97 | -6.23 | +0.49 | -1.90 | +0.74 |
| groups' residual (rms, bound 7) | 1.18 | 0.15 | 0.33 | 0.27 | 1.68 | 1.51 | 0.94 | 1.39 |
| taken by the model | no | no | both (cubic -9.24e-4 / V^2) | both (cubic -5.37e-4 / V^2) | no | no | no | no |

With OTA1's offset at plus or minus three times the ota1_offset bound (4.5 mV), I2 passes the edges of the flash's range by up to 4.4 mV at the -3 dBFS peaks, and the SNDR of the same tone stays at 78.2 dB or more, so the loop does not overload. The 0.5 mV column is the comparator's next bound.

The element test searched its level over 200 draws at the comparator row's 1 mV at every corner, and every draw passed at one level or more (element_test_refused 0, 0, 0, 0 at tt, ss_hot, ss_cold and ff_cold).

The error table gives the in-band power of each part of the error at -3 dBFS (the row's tone, the worst of the ten: 62.38 kHz at tt and 41.63 kHz at the other corners, with the signal bins left out and every harmonic counted), each from a run of that part alone on the ideal loop of the corner's coefficients (OTAs of unbounded gain that settle at once, equal elements, binary DAC2 weights, equally spaced trip points, no noise and no offset), over four tone phases and noise seeds. Quantisation takes the row's trip points (the worst draw at a corner) and element mismatch is its run's own element error, each the whole power of its sequence. Every other run is first taken less the ideal loop's response to its own quantisation error, clock by clock, and its part is the in-band power of that remainder less its reference's (the ideal loop's, or for the I1 step the chopped offset and flicker run's), so no part keeps a cross term with the quantisation error and none is negative. ss_hot is the worst corner.

| Part (uV rms in band, model, at the row's tone and worst draw) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| kT/C, with the top-plate wiring | 33.8 | 37.0 | 28.4 | 31.4 |
| OTA1 white, with its chopper switches | 17.0 | 18.7 | 12.1 | 16.1 |
| OTA1 offset and flicker, chopped | 1.3 | 1.5 | 1.2 | 1.1 |
| quantisation with the row's trip points | 23.3 | 22.6 | 23.9 | 23.2 |
| element mismatch with rotation | 3.7 | 3.3 | 3.3 | 3.9 |
| difference of the +1 and -1 levels | 0.0 | 0.0 | 21.3 | 21.4 |
| cubic input term from the level clocks' square part | 0.0 | 0.0 | 22.2 | 0.0 |
| OTA gain across the swing and settling | 0.3 | 1.7 | 0.8 | 0.2 |
| I1 step at the chopper toggles | 0.0 | 0.0 | 0.0 | 0.0 |
| comparator decision noise (whole power less the ideal loop's, signed) | 3.9 | 3.5 | 5.0 | -2.4 |
| DAC2 weights with the worst draw's units | 62.1 | 62.3 | 62.4 | 62.1 |
| root sum of the parts | 76.5 | 78.3 | 80.0 | 78.2 |
| full model | 79.0 | 80.4 | 86.1 | 79.2 |
| ideal loop alone | 21.6 | 21.4 | 22.2 | 22.3 |

With the trip points drawn at 1 mV, quantisation comes to 22.6 to 23.9 uV at the worst tone, against 70 to 112 uV with the 6 mV draws of the run of 9c57efd, and kT/C (28.4 to 37.0 uV) and DAC2's drawn units (62.1 to 62.4 uV) are the largest parts. The comparators' decision noise adds -2.4 to 5.0 uV, a difference of whole powers whose scatter can leave it below zero. The DAC2 part is that of the draw whose SNDR is the worst, so it follows the draw. Over 150 fixed-seed dies on the ideal loop of the block record of tests/test_model.py, with every unit drawn at 0.222 %, DAC2's part at the worst tone has a median of 15.89 uV and a 90th percentile of 39.69 uV, and 61 dies lie above 20 uV; with units of twice the area the figures are 11.30 uV, 28.02 uV and 30 dies (`python3 -m model.dac2_sizing` at df33b75, against 9.99 uV, 24.78 uV and 26 dies at the two tones at 1efbc95). With the parts taken in the signal, the I1 step's part is below 0.01 uV at every corner.

At the four mismatch samples at tt the modulator bench's block runs draw the circuit's own devices, so the element capacitances, DAC2 bits, trip points and offsets are those of the die that its transistor run simulates, and no draws are added. DAC2's part from the samples' own bits reads 7.1 to 13.7 uV at the worst tone, within the 20 uV of the dac2_part row.

| Figure | Bound | Sample 1 | Sample 2 | Sample 3 | Sample 4 |
|---|---|---|---|---|---|
| model_sndr_mismatch (dB, chopper on, worst of ten tones) | at least 70 | 78.78 | 78.45 | 78.62 | 78.70 |
| the tone that set the row (kHz) | | 31.13 | 31.13 | 31.13 | 41.63 |
| SNDR with the chopper off at the row's tone (dB, reported) |  | 78.60 | 78.63 | 78.23 | 77.96 |
| mismatch suppression (dB, reported, with the lowest and highest position) |  | 15.9 (6.4 to 18.8) | 11.3 (8.3 to 14.9) | 17.4 (11.5 to 20.6) | 10.0 (2.0 to 13.3) |
| calibration_mismatch (%, at the sample's chosen level) | at most 0.02 | 0.0041 | 0.0040 | 0.0040 | 0.0041 |
| dac2_part (uV, DAC2's in-band part at -3 dBFS from the sample's own bits on the ideal loop of its own coefficients, the worst of the ten tones) | at most 20 | 8.34 | 13.73 | 11.20 | 7.05 |
| SNDR with OTA1's offset at 3 sigma (dB, reported) |  | 78.8 | 78.9 | 78.4 | 78.7 |
| I2 margin to the flash's overload edges, OTA1 offset at 3 sigma (mV, reported) |  | -3.1 | -4.8 | -3.5 | -7.3 |
| error table at the row's tone: quantisation, element mismatch, DAC2, OTA gain and settling (uV, model) | | 21.7, 6.3, 6.4, 0.3 | 22.7, 7.7, 10.3, 0.3 | 22.0, 8.8, 8.4, 0.3 | 21.6, 9.9, 2.3, 0.3 |
| root sum of the parts, full model (uV) | | 44.7, 44.2 | 46.0, 46.8 | 45.5, 45.3 | 44.9, 45.0 |

### Data-weighted rotation (dwa_en high)

The second allocation mode, data-weighted rotation, is described under Timing. Its rows are the project's own, and every figure of this section comes from the clean-clone run of 967deaa. The modulator bench runs one more rotating record in this mode beside the eight frozen ones that both modes share, and a DC sweep in both modes over 129 inputs from -0.4 to +0.4 V: the 12.5 mV grid and 1 mV steps within 4 mV of each of the eight quantizer levels inside it, (n - 7.5) x 0.1 V (16384 clocks an input after 512 of warm-up, the model's noise from fixed seeds that both modes share at an input, the in-band element error with the DC bin and its two neighbours left out). On the project's ideal coefficients the loop holds one code on a quantizer level and repeats a pattern of 4, 8 or 16 clocks at every other point of the 12.5 mV grid, which puts every tone of the element error above the band, while just beside a level the pattern drifts and data-weighted rotation leaves idle tones in band. The sweep runs for the block runs' own elements and for two element sets drawn at the kit's unit sigma (0.156 %, seeds 7001 and 7002), and it writes the own elements' figures to `dc_sweep.txt` beside its log.

| Figure (model, the modulator bench's full set of block runs) | Bound | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| mismatch_suppression_dwa (dB, power mean over the eight frozen positions, signal bins left out) | at least 20 | 28.2 | 28.7 | 28.6 | 28.0 |
| mismatch_suppression, barrel shifting (dB, stretch) | at least 20 | 11.7 | 11.5 | 11.6 | 11.5 |
| SNDR at -3 dBFS, 20.1 kHz, no draws, barrel shifting and data-weighted (dB, reported) | | 78.9, 79.0 | 78.6, 78.6 | 78.4, 78.1 | 78.6, 78.6 |
| largest in-band element error over the DC sweep's inputs, barrel shifting and data-weighted (uV, reported) | | 5.6, 1.3 | 5.0, 1.2 | 5.1, 1.2 | 6.1, 1.4 |
| least margin of data-weighted rotation below barrel shifting over the sweep, own elements and the lower of the two drawn sets (dB, reported) | | 8.85, 3.93 | 9.14, 3.81 | 8.75, 4.12 | 8.86, 4.01 |

| Figure (model, each sample's own block runs) | Bound | Sample 1 | Sample 2 | Sample 3 | Sample 4 |
|---|---|---|---|---|---|
| mismatch_suppression_dwa_mismatch (dB) | at least 20 | 29.3 | 28.5 | 30.3 | 27.2 |
| mismatch suppression, barrel shifting (dB, reported) | | 15.9 | 11.3 | 17.4 | 10.0 |
| SNDR at -3 dBFS, barrel shifting and data-weighted (dB, reported) | | 79.0, 78.8 | 78.8, 79.0 | 78.8, 78.8 | 79.0, 79.3 |
| largest in-band element error over the DC sweep's inputs, barrel shifting and data-weighted (uV, reported) | | 12.8, 3.1 | 12.4, 2.4 | 12.9, 4.5 | 15.6, 2.7 |
| least margin of data-weighted rotation below barrel shifting over the sweep, own elements and the lower of the two drawn sets (dB, reported) | | 9.02, 4.14 | 9.93, 4.33 | 7.52, 3.06 | 11.12, 3.69 |

Data-weighted rotation removes 27.2 to 30.3 dB of in-band element error at the corners and samples, against 10.0 to 17.4 dB for barrel shifting, and its rows hold 20 dB everywhere. The SNDR moves by at most 0.3 dB with the mode, because element mismatch is a small part of the error table at the kit's mismatch. At DC inputs data-weighted rotation leaves idle tones, which rise near mid-scale, where the codes give out few elements a clock, and just beside a quantizer level, where the loop's pattern drifts slowly. With the block runs' own elements its largest figure over the 129 inputs is 1.2 to 1.4 uV at the corners and 2.4 to 4.5 uV at the samples. Its least margin below barrel shifting over the inputs is 7.5 to 11.1 dB with the own elements and 3.1 to 4.3 dB with the lower of the two drawn element sets, so the margin between the modes depends on the element set. The modulator bench prints each level's largest figure in both modes for every set (doc/dc_sweep.png draws the own elements' sweep, from `python3 doc/plots.py` on the sweep files of the run of 967deaa). The figures move by up to about 15 % with the noise seeds.

| Row (transistors with the extracted DAC1, dwa_en high through reset, +0.03 V, 80 clocks) | Bound | tt |
|---|---|---|
| pointer_dwa (clocks whose ptr is not the plus pointer rebuilt from the record's codes) | 0 | 0 |
| elements_dwa (clocks whose p, n and z are not those of the code at both rebuilt pointers) | 0 | 0 |
| code_dwa, chopper_dwa | 0 | 0, 0 |

The transient took 233.0 time points a clock.

### Allocation logic

| Row | Bound | Figure |
|---|---|---|
| logic_failures (failed checks, chop included) | 0 | 0 |
| logic_reset (outputs unknown after reset) | 0 | 0 |
| flow_setup (ns, worse of slow and fast corners) | at least 0 | 4.62 |
| flow_hold (ns, worse of slow and fast corners) | at least 0 | 0.103 |
| flow_route (detailed-route violations) | 0 | 0 |
| pointer adders, therm to the plus and minus pointer registers, worst setup and hold slack (ns, slow corner; fast corner, reported) | | 112.420 (ptr_minus) and 0.490 (ptr); 114.986 (ptr_minus) and 0.172 (ptr) |

chop arrives 0.90 ns after the phase 1 rise at the flow's slow corner, against its 15 ns bound. The planted faults: one n unit of DAC1 drawn at half size (caught by the dac1 configuration's LVS), the PMOS cascodes of OTA1 drawn as one minimum-length finger (caught by ota1_gain), the p side of the DAC2 MSB drawn with four units instead of eight (caught by dac2_weights), the rotation turned the wrong way in `rtl/allocation.sv` (caught by logic_failures), chop held instead of cleared when chop_en falls (caught by logic_failures), the -1 elements of data-weighted rotation placed from the plus pointer (caught by logic_failures, 238 failed checks), and the chopper's enable inputs crossed (caught by chopper_toggle). The modulator's faults check passed with all six of its faults caught, and the dac1 configuration's with its one.

The OTA gains at the ends of the -3 dBFS swing and the operating-point tables are in the logs of ota1_loop and ota2_loop. The int1_noise figures are estimates: the white and flicker parts are what the model draws, and int1_noise and ota_noise_uv integrate the static network's density from 1 Hz, which below about 500 Hz the 1 GOhm DC path across CI1 distorts (see Noise estimate). The comparator's slowest 0.1 mV decision about its own trip point takes 4.55, 5.13, 5.30, 4.38 ns at tt, ss_hot, ss_cold and ff_cold (comparator_check), and in the flash trip block runs the fifteen trip points lie on a line whose slope, the threshold gain, is 0.9998, 0.9983, 0.9984, 0.9996 at the corners and 0.9961, 1.0014, 1.0051, 0.9986 at the samples, where the StrongARM flash read 0.87 at ss_cold and 1.07 at ss_hot (run of 1efbc95). I2 moved by -21.3, +175.3, +189.1, -35.7 uV from the phase 1 rise to the crossing of comparator 14's output in the tests that turned it at the four corners. The comparator's earlier designs, the StrongARM at 4.82 mV and five cells that were tried and taken out, are in the failure notes. The sine record of 96 clocks is short, so sine_tracking checks the main function and the model gives the SNDR.

## Using the IP

The datasheet for a designer who integrates the IP is [doc/datasheet.md](doc/datasheet.md).

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Icarus Verilog, the stock OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, KLayout's Python module (`$PYTHON_EXE`, or `python3` when it is unset), Python 3 with numpy and pytest (matplotlib for the datasheet plots only), and the project's sign-off command `signoff`, which this project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make layout` | draws DAC1 into `build/layout/dac1.gds` with the kit's PCells |
| `make run` | builds the logic and the layout and converts +0.25 V differential at the typical corner (1.2 V, 27 C) for 120 clocks. While it runs, it shows the modulator bench's log as it grows, with each block run as it starts and as it ends (wall and CPU time), the transistor run every 10 clocks and then the model's figures. It then prints every clock's code and pointer, the mean code of clocks 24 to 119 on transistors and in the model, its input-referred error, the power and the model's agreement, and it fails as `signoff sim` does. It leaves out the four mismatch samples: run `signoff sim signoff/modulator.toml modulator --corner tt` to add them |
| `make test` | builds the logic and the layout, times the machine on the speed reference deck, prints the pending list (`signoff/pending`), runs the pytest suite and then `signoff run` on each configuration in `signoff/`, side by side, each in its own `build/signoff/NAME` with its output in `build/signoff-NAME.log` (the modulator configuration with `-j` three times the machine's cores, so that its short decks run beside the eight modulator benches); it prints each log once all have ended, then the run's MOSFET evaluations and its CPU over its wall time on the machine's cores (`benches/run_cost.py`), and fails when any of them fails, so each configuration's verdict is the last line of its log |
| `python3 benches/run_cost.py build/signoff/modulator build/signoff/dac1` | reads a sign-off run's build folders and prints every ngspice run's MOSFETs (counted in the netlist that it simulated), Newton iterations and MOSFET evaluations, their sums by bench and over the run, the counted schedule of every set of block runs and the model's own Python CPU a condition; `make test` runs it with `--times`, which adds the share of the cores that the run kept busy. A missing or unreadable figure stops it |
| `signoff sim signoff/modulator.toml modulator_dwa --corner tt` | converts +0.03 V differential for 80 clocks at tt with dwa_en high and checks both pointers and every element control against the allocation model rebuilt from the record's codes (about 7 CPU minutes) |
| `make speed-reference` | runs the fixed ring-oscillator deck `benches/speed_reference.sp` (31 kit inverters at tt, 30 ns at a 2 ps largest step) and prints its CPU time, which sets a run's bench costs against another machine's |
| `python3 -m model.procedure RECORD ...` | recovers the DAC1 element errors from eight frozen-pointer records (see Element test procedure) |
| `python3 doc/plots.py build/signoff/modulator` | draws the datasheet plots from the modulator bench's block runs at the four corners of a sign-off run, and the DC sweep of both allocation modes from the modulator bench's `dc_sweep.txt` at the worst corner and at the mismatch sample whose elements spread the most |

`.ci/run` installs what the tests use and calls `make test`.

## Blocks

Each leaf block is one hand-written subcircuit under `cells/`, with the reason for each device size beside it. The levels above them are plain SPICE files under `levels/`, which the benches include.

| Block | File | Contents | MOSFETs |
|---|---|---|---|
| ota1 | `cells/ota1.spice` | OTA1: folded cascode with a PMOS input pair, long NMOS sinks with less gm than the pair, of which 25 uA is the CMFB's share, regulated NMOS cascodes, 15 uA PMOS cascode loads, a quarter-scale replica of a folding node that sets the CMFB reference vbcm, internal biases mirrored from `ib` | 29 |
| chopper | `cells/chopper.spice` | OTA1's input quad (NMOS) and output quad (transmission gates), their break-before-make enables, and the master and slave latches that take chop in the gap after phase 2 | 65 |
| ota | `cells/ota.spice` | OTA2: folded cascode with a PMOS input pair, regulated NMOS cascodes, PMOS cascode loads, split NMOS sinks of which one part takes the CMFB control | 24 |
| cmfb | `cells/cmfb.spice` | switched-capacitor CMFB, two 50 fF sense and two 50 fF refresh capacitors, eight switches | 12 |
| bias | `cells/bias.spice` | mirrors of the 10 uA bench current to 30 uA (OTA1) and 20 uA (OTA2) | 3 |
| dac1 | `cells/dac1.spice`, drawn by `layout/dac1.py` | 16 unit and 2 half-unit capacitors with their input, reference, zero and top-plate switches | 106 |
| dac1_drive | `cells/dac1_drive.spice` | gating of p, n and z by phase 2d and the active-high copies that the switches need | 144 |
| dac2 | `cells/dac2.spice` | four binary bits of 31.25 fF units per side, reset and reference switches and their gating | 88 |
| sampler2 | `cells/sampler2.spice` | Ca2 with its input and reset gates and the top-plate switches that DAC2 shares | 12 |
| comparator | `cells/comparator.spice` | offset-storage comparator: 40 fF input capacitors switched between I2 and the comparator's tap pair, NMOS input clamps to vcmi, two resistor-loaded PMOS gain stages, 30 fF coupling capacitors with NMOS clamps to vbl, a strobed StrongARM latch and a NOR SR latch | 37 |
| flash | `levels/flash.spice` | fifteen comparators on the ladder taps and one flash_drive: the handover phase's buffer, the gain-stage and latch biases, the NOR latch that holds the input capacitors on I2 from the phase 2 rise to the handover, and the gates of the strobe, the tap switches and the two clamps | 595 |
| ladder | `cells/ladder.spice` | 64 rppd units of 12.5 mV from vrefp to vrefn with the fourteen flash taps, vcm (0.6 V) and vcmi (0.3 V), cap_cmim decoupling | 0 |
| clocks | `cells/clocks.spice` | buffers and complements of the four bench phases | 24 |
| allocation | `rtl/allocation.sv` | popcount, thermometer to three-level codes, barrel shifting or data-weighted rotation, plus and minus pointers with a reset synchroniser, freeze, chop_en, dwa_en and ptr_set through two-flop synchronisers, chop | logic |

OTA1's output capacitors (1.25 pF per output, outside the choppers on I1) are set at the first integrator's level, and OTA2's (0.55 pF per output) at the second's, since the flash shows OTA2 only its switched input capacitors in phase 2 and nothing in phase 1. The whole circuit (`levels/modulator_core.spice`) holds 1114 MOSFETs, 595 of them in the flash and 65 in the chopper. The handover phase's buffer sits in the flash drive, which the kit expands after both integrators, so the mismatch samples keep the dies of every block but the flash. The allocation logic runs inside the ngspice transient through d_cosim with Icarus (`rtl/allocation_bridge.spice`). Its clock input passes an adc_bridge with one threshold at half the supply, because a bridge with two thresholds passes an unknown state that Verilog counts as a second rising edge. The data inputs pass bridges with thresholds at 0.35 and 0.65 of the supply. Each output leaves a dac_bridge with 0.1 ns edges through a 2 kOhm rppd resistor that stands for a standard-cell output. `make logic` compiles the logic into `build/logic/`.

### Ports of modulator_core

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, 0.6 V common mode, +-0.8 V full scale |
| vrefp, vrefn | in | references, 1.0 V and 0.2 V |
| ibias | in | bias current, 10 uA into the pin |
| phi1_in, phi1d_in, phi2_in, phi2d_in | in | non-overlapping phases at 8 MHz |
| phi1h_in | in | flash handover phase: rises 10 ns after phase 1 and falls 20 ns before it |
| rst_n | in | active-low reset of the pointer, asserted at once and released through a synchroniser |
| freeze, ptr_set2..0 | in | test mode: freeze high loads ptr_set into the pointer and holds it, two clocks after the change |
| chop_en | in | high: OTA1 is chopped, the chopper changes state in every clock; low: the chopper stays straight. Passes a two-flop synchroniser |
| dwa_en | in | low: dynamic barrel shifting (the default); high: data-weighted rotation. Passes a two-flop synchroniser |
| code3..0 | out | output code |
| ptr2..0 | out | element pointer, the plus pointer in data-weighted rotation |
| vdd, vss | supply | 1.08 to 1.32 V |

### Timing

The bench supplies four phases at 8 MHz with 0.2 ns edges and the flash's handover phase. Phase 1 and phase 1d rise together, and phase 1d falls 1 ns after phase 1 for bottom-plate sampling. Phase 2 and phase 2d follow 2.5 ns later in the same pattern. The handover phase rises 10 ns after phase 1 and falls 20 ns before it. The comparators decide on the phase 1 rise, the SR latches hold the decision until the next rise, and the logic settles the DAC controls long before phase 2. The flash's input capacitors stay on I2 through phase 2 and the gap after it, so that OTA2's own settling absorbs their charge, and leave it only once the SR latches hold the decision.

| Time from the phase 1 rise (ns) | Flash |
|---|---|
| -2.5 | phase 2 falls, I2 is final, the input capacitors are still on I2 |
| 0 | the latches strobe |
| 0 to 9 | the latches decide and the SR latches update therm[14:0] |
| 10 | the handover phase rises: the input capacitors leave I2, the latches reset, then the taps join (break before make) and both clamps close |
| 40 | the handover phase falls and the input clamps open, 20 ns ahead of the output clamps so that the second stage has settled from their release |
| 60 | phase 1 falls and the output clamps open |
| 61 | phase 1d falls and the taps leave |
| 62.5 | phase 2 rises and the input capacitors join I2 |

A decision must be final 8 ns after the strobe (comparator_check), so the handover at 10 ns leaves the slowest corner's decision its margin. Clock n of a record is the n-th phase 1 rise after rst_n rises. Its code is decided on I2 of clock n - 1, and the input sampled in clock n reaches the code of clock n + 2.

rst_n clears the pointer at once, and its release reaches the pointer through a two-flop synchroniser on phase 1. The pointer therefore leaves reset at the second phase 1 rise after rst_n rises and first advances at the third. The freeze and ptr_set synchronisers are not reset, so a freeze held through reset loads ptr_set at clock 3, and a change of freeze or ptr_set that clock k samples acts at clock k + 2. If rst_n rises exactly on a phase 1 rise, that rise may or may not count as clock 1.

| Clock n | 1 | 2 | 3 | 4 | n >= 3 |
|---|---|---|---|---|---|
| pointer, normal mode | 0 | 0 | 1 | 2 | (n - 2) mod 8 |
| pointer, freeze held through reset | 0 | 0 | ptr_set | ptr_set | ptr_set |
| chop, chop_en held high through reset | 0 | 0 | 1 | 0 | (n - 2) mod 2 |
| chopper state (1 crossed), chop_en held high through reset | 0 | 0 | 0 | 1 | (n - 3) mod 2 for n >= 4 |

In data-weighted rotation the logic keeps a plus pointer P, which ptr shows, and a minus pointer M. Both are cleared by rst_n and leave reset with the pointer above. Clock n gives its code - 8 elements at +1 from P(n) upwards and its 8 - code elements at -1 from M(n) upwards (modulo 8), and each pointer then moves by the elements of its sign that the clock gave out, so code 8 moves neither and code 0 moves M by 8, that is not at all. The rise that starts clock n + 1 takes the code of clock n, which the SR latches still hold.

| Clock n, dwa_en held high through reset | 1 | 2 | 3 | n >= 3 |
|---|---|---|---|---|
| plus pointer P (ptr) | 0 | 0 | max(c(2) - 8, 0) | (P(n - 1) + max(c(n - 1) - 8, 0)) mod 8 |
| minus pointer M | 0 | 0 | max(8 - c(2), 0) mod 8 | (M(n - 1) + max(8 - c(n - 1), 0)) mod 8 |

Here c(n) is the code of clock n, and the code of clock 1 moves no pointer, since the pointers are still in reset at the rise that ends it. A change of dwa_en that clock k samples changes the mapping from clock k + 1 on, with the pointers that the old mode gave at that rise, and the pointers move by the new mode's rule from clock k + 2 on. Barrel shifting sets M equal to P at every clock, so data-weighted rotation starts with both at the barrel pointer and barrel shifting resumes from P. Every pointer value gives a code its own element count, so a change of mode never gives a wrong level. freeze overrides both modes: a clock with the synchronised freeze high maps as barrel shifting, and both pointers load ptr_set, so the element test is the same in either mode.

chop leaves the logic with the pointer, at most 15 ns after the phase 1 rise (the flow's bound on its output delay). The chopper takes it through a master latch open in phase 2 and a slave latch open from the phase 2 fall to the phase 2d fall, so its quads change state in the gap before the next phase 1, about 1 ns after phase 2 falls, and clock n runs in the state of chop of clock n - 1. At that instant the virtual grounds are settled from the integration. I1 then steps by about 2 (1 + Cp/CI1) times OTA1's offset and settles again in phase 1 before Ca2 samples it. The quads' enables break before they make. chop_en low holds chop, and so the chopper, in the straight state.

## Layout

`layout/dac1.py` draws DAC1 (the array and its switches, not dac1_drive) with klayout.db and the kit's PCells, placed one at a time. The 16 unit and 2 half units sit in an 11 x 4 slot array inside a ring of 26 dummy units, which LVS drops as shorted dummies. Every p unit sits in the left half and every n unit in the right, each point-symmetric to its element's p unit about the array centre, so a linear gradient cancels in every differential element. The half units sit in the centre column. The eight switch tiles and the half tile form one row below the array. Bottom plates drop on Metal4, cross on one Metal3 track each and meet their tile on Metal2, and the top plates are joined on TopMetal1 and carried on TopMetal2 to the top-plate switches above the array, away from the phase lines. `layout/dac1_picture.py` writes the picture below.

![DAC1 layout](doc/dac1_layout.png)

| Figure | Value |
|---|---|
| area | 7445.3 um2 (99.35 x 74.94 um) |
| DRC (kit KLayout deck) | no violations |
| LVS | 124 devices and 64 ports match |
| extracted wiring capacitance | 404.5 fF in total, about 23.5 fF on each top plate and 12.6 to 22.9 fF on each bottom plate |

## Benches

Each bench is one plain ngspice deck or one command under `benches/`, fed through real source impedances with real edges, loaded by its next stage and supplied from `{vdd}`.

| Bench | What it runs | Figures |
|---|---|---|
| modulator | command `benches/modulator.py`: the deck `benches/modulator_dc.sp` (whole circuit with its logic and the extracted DAC1, +0.25 V differential DC, 120 clocks from discharged capacitors) through the corner's header and netlist, with one full set of block runs beside it at every corner and sample; then the model silent from the transistor run's states at the end of phase 2 of clock 23, compared clock by clock on the codes and on I1 at the end of phase 1, and at a sample also on the I1 step at the chopper toggles; then the model with noise on the same parameters at ten tones (with four draws of trip points and DAC2 units at a corner) with the chopper on and, at the tone that set the row, off, the mismatch suppression over the eight frozen positions in both allocation modes, a DC sweep of both modes, the error table, the overload check, and model records at the eight frozen positions for eight element sets through the test procedure | dc_error_mv (error of the mean of clocks 24 to 119, input-referred), power_mw (every bench source, V x mean(I) over the same clocks), pointer_errors, code_errors, element_errors, chopper_errors, agreement_mv at a corner (reported at a sample), step_deviation at a sample, with step_ratio, step_error_uv and the transistors' step uncertainty reported; sndr_db (estimate), mismatch_suppression_db, mismatch_suppression_dwa_db, error_pct, dac2_part_uv (DAC2's in-band part at -3 dBFS, its block run's p-plus-n bits on the ideal loop of the run's own coefficients, the worst tone); reported: sndr_unchopped_db, sndr_next_db, threshold_gain, overload_margin_mv, offset_sndr_db, error_unchopped_pct, mismatch_suppression_lowest_db and _highest_db, error_*_uv (each part of the error table), error_root_sum_uv, error_total_uv, ideal_floor_uv, sndr_barrel_db and sndr_dwa_db (the suppression's two rotating records), dc_sweep_barrel_worst_uv and dc_sweep_dwa_worst_uv (the largest of each mode over the inputs), dc_sweep_margin_db and dc_sweep_margin_drawn_db (the least margin of data-weighted rotation below barrel shifting with the own elements and with the lower of two drawn element sets), and the sweep in `dc_sweep.txt` beside the log |; the model's own Python CPU time |
| modulator_sine | command `benches/modulator_sine.py`: the deck `benches/modulator_sine.sp` (the same circuit, -3 dBFS sine at 125 kHz, 24 + 96 clocks, started with a 0.1 ns first step) with its own block runs beside it, then the model on the same sine from the transistor run's states at clock 24. `benches/sine_tracking.py` filters the codes with a sinc3 (D = 8) evaluated at every clock, fits the known-frequency sine and checks its amplitude and phase against the input, and compares the decimated model and transistor outputs | tracking_db, gain_error_db, phase_error_deg, pointer_errors, element_errors, agreement_db (rms difference of the two decimated outputs below the decimated sine) |
| modulator_dwa | command `benches/modulator_dwa.py`: the deck `benches/modulator_dwa.sp` (the same circuit with dwa_en held high through reset, +0.03 V differential DC, which gives codes 6 to 9 so that both pointers move, 80 clocks) at tt, no block runs. The command rebuilds both pointers from the record's codes with `model/allocation.py` and checks each clock's ptr and its p, n and z words against them | pointer_errors, element_errors, code_errors, chopper_errors, dc_error_mv (reported) |
| ota1_loop, ota2_loop | each OTA in its phase 1 and phase 2 integrator networks, loop opened by a voltage and current injection probe, CMFB in its static state; OTA1 between its choppers held straight with the integrator's 5 fF wire loads on the quad-side nodes, OTA2 loaded by the 15 comparators with their clock in each phase's state; OTA2's phase 2 network carries each comparator's I2 and tap switches, input capacitors, input clamps and gain stages at m = 15, its phase 1 network the open I2 switches, and both the 0.55 pF output capacitors | dc_gain_db, pm_deg, cm_pm_deg (each the worse network), cm_crossover_mhz (the common-mode loop's lower crossover, reported), dc_gain_lo_db and dc_gain_hi_db at the -3 dBFS swing ends (0.475 and 0.725 V) and swing_gain_db, the worse of them, an operating-point table |
| ota1_offset | OTA1 between its choppers held straight, CMFB frozen, unity differential feedback through controlled sources, 20 mismatch samples at tt | offset_mv |
| int1_settle | first integrator with the extracted DAC1 and its switches and the chopper driven as the logic drives it, the second integrator as load, codes 8, 7, 7 and 8 in turn while OTA1's common mode settles, then at clock 32 a +0.8 V step with every element at zero, the step's phase 2 held 240 ns as the reference; the flash's input capacitors stand as 65 fF a side to ground and 28.5 fF across behind copies of its I2 and tap switches, on I2 from the phase 2 rise to the handover | settle_ns to 0.1 %, cm_mv (I1's common mode at the step) and cm_drift_mv (its change over the clock before) |
| int1_noise | .noise of the first integrator's phase 1 and phase 2 networks with real switches and the chopper held straight, sensed as the charge that the units and the top-plate wiring carry away, with a referral check source in series with one OTA input; `benches/int1_noise.py` checks the referral, folds the sampled totals into the band and splits the OTA's share, its chopper switches included, into a white and a flicker part | noise_uv, ota_noise_uv, ota_white_uv, ota_flicker_k, ota_flicker_uv, chopper_noise_uv (estimates) |
| startup | both integrators with CMFB, bias and the chopper toggling, and the flash without its latches, second stages and strobe (`benches/flash_load.spice`, shown within a tenth of the margin of the whole flash at tt and ff_cold), supply ramp from discharged capacitors | cm_error_mv during clock 40 |
| dac2_weights | DAC2 held in phase 2, each bit in turn against the others, 1 MHz AC on vrefp into the two top plates | weight_error_pct (worst bit and side against its binary weight of the mean unit) |
| logic | command `benches/logic.py`: Icarus bench of `rtl/allocation.sv` against vectors from `model/allocation.py` in both allocation modes, and the reset test | failures, reset_unknowns |
| flow | command `flow/run_flow.py`: stock OpenROAD flow of the allocation logic, timed at the slow and fast corners with a 5 % derate, with the pointer adders' paths from therm reported on their own | setup_slack_ns, hold_slack_ns, route_violations; each corner's pointer adder setup and hold slack (reported) |
| chopper_toggle | the chopper cell from the clock buffers, chop from a 2 kOhm logic output toggling 10 ns after each phase 1 rise and held low for two clocks, a 20 mV offset on each side of both quads read at the end of every phase 1, 12 clocks | toggle_errors |
| comparator_trip | comparator 14 on one flash drive, from the bias cell and the clock buffers, with I2 and the taps through their source impedance and the drive lines loaded as by the other fourteen; each trial one auto-zero and one decision, bisected in 7 trials over +-4 mV to 62.5 uV (and 9 more beyond an edge that is met), from the SR latch low | trip_mv |
| comparator_check | the same comparator: its own trip points at +175 mV and, taps swapped, at -175 mV from either SR latch state, then 16 decisions in one transient, each 0.1 mV past the trip point of the state held or at +-350 mV, with full-scale steps before 0.1 mV decisions from both sides, repeats and toggles | decisions_failed (wrong, or not past 0.1 or 0.9 of vdd from 8 ns after the strobe to the next strobe), decisions_wrong, decisions_late and decision_ns reported |

An earlier bench, flash_kickback, read codes 9 to 11 of the flash on OTA2 in its phase 1 network with the CMFB frozen and I2's common mode held at 0.6 V. It is retired, because the flash trip block run holds the kickback in the loop's own network, with the CMFB running and the top plates switching, and there I2's common mode stands 9.7 mV below the taps' 1 ns before the rise at ss_cold and 42.5 mV above them 2 ns after it at ss_hot, which flash_kickback could not see (failure notes).

The whole-circuit benches share their transient and record in `benches/modulator_run.spice`, and their transistor-run step in `model/corner.py`. No bench reads a file that another bench wrote: each runs the simulations that it needs in its own folder. The loop benches are written by `benches/loop_benches.py` (`make benches`), and a test keeps them equal to its output. The project's own rows in `signoff/modulator.toml` hold the trip-point sigma to 1 mV over 20 samples at tt, comparator_check's failed decisions to zero at every corner, the flash trip run's threshold gain to 0.98 to 1.02 at every corner and sample, pointer_errors, code_errors, element_errors and chopper_errors to zero (chopper_dc and chopper_sine), the chopper cell's toggle_errors to zero at every corner (chopper_toggle), the model's I1 step at the chopper toggles less the transistors' to within the larger of 5 % of the transistors' step and two of its uncertainties at each mismatch sample (chop_step, step_deviation within -1 and +1), the element test's refused draws to none of 200 at every corner (element_test_refused), the element recovery to 0.02 % at each mismatch sample (calibration_mismatch), the DAC2 weight error to 0.2 % at every corner, DAC2's in-band part at -3 dBFS from the sample's own bits to 20 uV at each mismatch sample (dac2_part), the model SNDR to 70 dB at each of the four mismatch samples (model_sndr_mismatch), the data-weighted record's pointer_errors, element_errors, code_errors and chopper_errors to zero at tt (pointer_dwa, elements_dwa, code_dwa and chopper_dwa), the model's mismatch suppression with data-weighted rotation to 20 dB at every corner and every mismatch sample (mismatch_suppression_dwa and mismatch_suppression_dwa_mismatch), the sine agreement to 34 dB at tt, OTA1's swing-end gain to 55 dB at every corner (ota1_swing_gain), and OTA1's offset sigma to 1.5 mV over 20 samples at tt (ota1_offset), whose bound sets the modulator bench's overload check. Each clock of a record is sampled 100 ns after its phase 1 rise: code_errors counts clocks whose code is not the number of comparators set, pointer_errors clocks off the release sequence, element_errors clocks whose DAC1 element controls p, n and z are not those that the clock's code and pointer give, and chopper_errors clocks from clock 2 on whose chopper enables (cs high and cx low straight, cx high and cs low crossed) are not the state of chop of the clock before. `tests/test_record_checks.py` runs the record on a deck of sources with known answers, and `tests/test_chopper_toggle.py` the toggle bench's count. With dwa_mode 1 the record leaves the pointer and element counts out and prints every clock's p, n and z words, and `benches/modulator_dwa.py` counts pointer_errors as clocks whose ptr is not the plus pointer that the allocation model rebuilds from the record's codes, and element_errors as clocks whose words are not those of the clock's code at both rebuilt pointers (`tests/test_dwa_record.py`, on written records and on the record run on sources).

### Noise estimate

ngspice has no periodic noise analysis, so int1_noise is an estimate from .noise. The phase 1 network (units, input gates, top-plate gates) gives the sampled noise of the top-plate charge, and the phase 2 network (units on their zero gates, top-plate gates, OTA1, CI1, CMFB) the noise of the charge that the units and the top-plate wiring carry away when phase 2 opens, both input-referred over Cs by noiseless controlled sources, each unit sensed across its plates. The charge on CI1 is not the measure, because it also holds the OTA's input and the chopper quad's capacitance (about 340 fF), whose charge follows the virtual ground and is not integrated; for the OTA's noise the units' charge is (C + Ctw) times the top-plate voltage over Cs. The sensor gains are set in the deck from its own capacitances and read back. A check source in series with one OTA input, the thermal noise of a 10 kOhm resistor through a controlled source whose gain is 0 in every other run, must reach the sensor at (C + Ctw)/Cs of its density within 1 %, or the bench fails; the charge on CI1 would read about 1.6 times that. The script folds both totals into the band (divided by OSR 32) and adds the phase 2 noise from 1 Hz to 125 kHz, which carries the OTA's flicker noise. The PSP gate and junction current parts are left out, because the static network integrates them on a virtual ground with no DC path. Their shot noise per clock, from the measured leakage, is below 1 uV. A check in the same deck confirms that rppd makes thermal noise (kT/C within 0.1 %).

The chopper is held straight in both networks, so its switches are in series with OTA1, and their noise counts in the OTA's share (chopper_noise_uv gives it alone). The OTA's share is split into a white and a flicker part for the model. Single-frequency .noise runs of the phase 2 network give the OTA's input-referred density at 1 kHz, 10 kHz, 100 kHz, 1 MHz and 2 MHz, and these points are fitted with S(f) = W + K/f in relative error. The white part, ota_white_uv, is the sampled OTA total without its flicker parts, folded by OSR 32, plus W over the band. The flicker part, ota_flicker_uv, is K ln(125 kHz / 1 Hz), and the model draws it as 1/f noise with the coefficient ota_flicker_k. The fit must meet every point within 3 %, give W and K that are not negative, and match the OTA power of a band run from 1 kHz to 125 kHz within 3 %. The fit starts at 1 kHz because below about 500 Hz the static network's 1 GOhm DC path across CI1 changes the density, by a factor of 0.7 to 3 depending on the corner, and the clocked loop has no such path. ota_noise_uv integrates that region from 1 Hz, so the sum of the two parts differs from it by -42 to +9 % (ota_split_pct, clean-clone run of cca374d), and the model no longer uses ota_noise_uv.

## Behavioural model

`model/modulator.py` runs the loop's difference equations one clock at a time. Clock n decides its code on I2 at the end of clock n - 1, drives DAC1 through the pointer of clock n and DAC2 with the code, and integrates:

    v[n]    = -s[n] (Vos + f[n])                              (OTA1's virtual ground, chopper sign s = +-1)
    I1'[n]  = I1[n] + k (v[n] - v[n-1])                       (I1 step at the toggle, k = 1 + Cp/CI1)
    I1[n+1] = I1'[n] + g1 (u[n] + c3 u[n]^3 + w[n] + v[n] + Vos) + c1 - sum of the DAC1 element steps
    I2[n+1] = I2[n] + a2 I1'[n] + c2 - sum of the DAC2 bit weights

Here c3 is the cubic input term that the level clocks' square part gives (zero where it does not stand out), w the white input noise (kT/C and the OTA's white part), f the OTA's 1/f noise and Vos its offset as the loop filter run holds it. The block runs hold the chopper straight (s = +1), so their fitted offsets already hold -Vos, and the model adds only the chopped change. With chop_en low (s = +1 in every clock) the model gives the unchopped figures. Each integrator then slews and settles with its measured slew rate and time constant for the 60 ns of phase 2, loses the share of its output that its finite gain at that output level leaks, and clips at its measured range. The allocation and the release sequence come from `model/allocation.py`, the same function that writes the logic bench's expected vectors.

Every parameter comes from block runs of the corner's or sample's own netlist (`model/blocks/`, one file a run with the ngspice helpers that they share in `model/blocks/ngspice.py`, decks in `benches/blocks/`). Each bench that needs them runs them itself, in its own folder `SIGNOFF_DIR/blocks`, each ngspice run in a folder of its own with one thread, and writes the figures it used to `blocks.json` beside their decks and logs. dac1_elements, dac2_weights, loop_filter, ota_transfer, int1_noise and comparator_noise need no other run's figures and run side by side, and flash_trip follows them, since it aims from the loop fit. The modulator bench runs one full set beside its whole-circuit run and takes both its comparison with the transistors and its model rows from it. The sine bench runs a silent set beside its whole-circuit run and leaves int1_noise out, because its model runs silent as the transistors do. A model built without the noise figures refuses to draw noise. No bench reads another bench's block runs.

The kit draws each device's mismatch at parse time from one seeded stream, in the order in which ngspice expands the subcircuits, and a kit device takes a fixed share of it whatever its size: a MOSFET as much as 24 agauss calls written in a deck, a cap_cmim 2 and an rppd 3 (`tests/test_aligned.py` probes these shares on the installed kit). A block deck that placed its devices in another order than the whole circuit would measure another die at the same seed. Every block deck is therefore generated at run time from the circuit's netlist (`model/blocks/aligned.py`): its instances come in the order of the whole circuit of `benches/modulator_dc.sp` (clocks, bias, ladder, both integrators, flash, logic), and each circuit device that it leaves out is replaced in place by a grounded resistor whose value takes that device's share of agauss calls, so it draws as the device does and simulates as nothing. A deck's own devices, such as the noise deck's sampling units, come after all of the circuit's. At a mismatch sample the bench first parses the whole circuit and every aligned deck and compares the drawn parameters of every device that a deck simulates (delvto, factuo, w and l of a MOSFET, the scale of a cap_cmim, the three draws of an rppd), read back by name, exactly with the circuit's; a deck that draws one parameter otherwise stops the bench. The check took about 4 s of CPU at each sample in the clean-clone run of f2e3811.

| Block run | What it runs | Parameters |
|---|---|---|
| dac1_elements | DAC1 (extracted) held in phase 2, each element at +1 in turn, 1 MHz AC on each reference | the bottom-to-top capacitance of every element's p and n unit and of the half element |
| dac2_weights | DAC2 held in phase 2, each bit in turn against the others, 1 MHz AC on vrefp into the two top plates, as the dac2_weights bench runs it | the bottom-to-top capacitance of every bit's p and n units, whose proportions set the four DAC2 weights |
| loop_filter | both integrators with their real OTAs, DAC1, DAC2 and sampler2, the chopper held straight, 22 fitted clocks of chosen codes and inputs, then four zero clocks and 67 level clocks in which every group of two partitions of the eight elements in both orders (the eight, the fours 0, 1, 6, 7 and 2, 3, 4, 5, the pairs 0-7, 1-6, 2-5 and 3-4, then back) goes to +1 and then to -1 with the input that it gives back (a silent set runs 24 zero clocks in their place); the flash is left out, since it only loads OTA2 | input gain g1, offsets c1 and c2, the mean element step, a2, the scale of the DAC2 weights (their proportions come from the dac2_weights run), the time constant and slew rate of the first integrator; OTA1's offset Vos, its input between the choppers at the end of phase 1 in the clocks after the fitted ones whose I1 is within 20 mV of zero; from the level clocks (in a silent set from the fitted clocks' element clocks, with no square part), the difference of the +1 and -1 element steps with its uncertainty, the part that grows with the square of a group (a cubic input term), the part that does not grow with the elements, and the groups' residual |
| ota_transfer | each OTA open loop with its CMFB frozen and its control held through 1 MOhm at the level that centres the output common mode with the input at the OTA's offset (found in three passes, since an offset clips the outputs at zero input), OTA1 between its choppers held straight, DC sweep about the offset, and a 1 MHz AC run of OTA1's input with every chopper switch off | gain at 19 output levels across the swing, clipping range, OTA1's static offset (the zero crossing, reported) and the capacitance outside OTA1's input quad (the quad's outer junctions), which with the 20 fF virtual-ground route gives Cp; the OTA's gates inside the quad keep their charge across a toggle and are not in it |
| flash_trip | the second integrator and the flash from their own clock buffers in one transient, with 20 pF on the supply for the blocks that it leaves out, which the driver pauses 115 ns after every phase 1 rise to read I2 before the rise and the rise's decisions and to set the I1 source of the next clock: ten warm-up clocks with I2 at zero but for one 275 mV step, then one level a clock; a decision that changes after 8 ns closes its comparator's bracket at its level and is printed | the fifteen trip points in I2 volts, the input capacitors' pull and the kickback included, and the threshold gain through them; the time constant and slew rate of the second integrator, settling into the flash; the pull left at the strobe, I2 from the phase 1 rise to the crossing of comparator 14's output (reported) |
| int1_noise | the int1_noise deck and its script, in a full set only | ota_white_uv, ota_flicker_k, and the top-plate wiring Ctw that its referral counts |
| comparator_noise | comparator 14 held deciding (input capacitors on I2, both clamps open, latch in reset) on the flash drive, in a full set only: 1 MHz AC gains from I2 to the first stage and to the latch inputs, the capacitance on each clamped node, and a .noise run of the gain stages at the latch inputs from 1 MHz to 100 GHz | the decision noise, the input clamps' kT/C referred through the input divider, the stages' noise twice (stored by the output clamps and present at the strobe) and the output clamps' kT/C, both referred through the stages' gain |

The loop_filter fit takes DAC2's bit proportions as the dac2_weights run measures them and fits only their scale. It must leave a residual of at most 100 uV on the first integrator's steps and 1 mV on the second's, about four and two times the largest residuals seen at the four corners, or the block run stops. The flash trip search runs in ngspice's pipe mode (`ngspice -p`), one command at a time from `model/blocks/flash_trip.py`. The I1 source changes in phase 2 with the sampling switches open, through a 2 ns RC. Each level is aimed by every decision before it, one clock late, since a decision is known only after the next level is already set. It takes the innermost comparator whose bracket is still wider than 0.5 mV, other than the one whose level is in flight, so two comparators take turns, and the inner trip points set the line that aims the outer ones. Each level is the median of where the comparator's trip point is expected inside its bracket: about a least-squares line through the narrow brackets found so far, with the scatter of the resolved trip points about it, and with a tenth of the odds spread evenly over the 45 mV reach. A level within the resolution of a side moves out to 0.45 mV from it, and a bracket of up to 1 mV is halved. Each clock's landing is corrected by a fit of the landing errors so far on the clock's step, the step's sign, the step before and the level with its square. I2 1 ns before each rise is read at the pause by interpolation between the time points on either side of that instant, and the trip points come from these readings. The search ends when every trip point is bracketed within 0.5 mV (2 mV in the sine bench's silent set, whose silent model compares a decimated sine), after at most 150 test clocks, and a trip point is the middle of its bracket. It stops when a trip point lies more than 45 mV from its threshold, when a comparator decides both ways more than 1 mV apart, or when the common mode of I2 still moves more than 2 mV in the last warm-up clock. The written record is read the same way (I2 1 ns before each rise, the decisions 40 ns after it), and the run stops if its decisions differ from those read during the run, or its levels by more than 0.1 uV, since both readings interpolate the same time points. A run that stops on a time step is run again with a short first step and every level, the warm-up's too, 0.1 mV higher inside its bracket, since a stop recurs on the same levels, and then with gear integration. The deck carries 20 pF on the supply for the blocks that it leaves out; without it the search at tt sample 1 stopped at node vdd on all three tries in the clean-clone run of 7af6513. With the StrongARM flash (clean-clone runs of 1efbc95 and 9c57efd) the full sets' searches took 62, 92, 90, 61, 124, 104, 98 and 117 clocks at tt, ss_hot, ss_cold, ff_cold and the four samples, eight of them warm-up, and with the offset-storage flash 51, 51, 60, 50, 59, 54, 54 and 52, ten of them warm-up (run of 967deaa), and in the first runs each record lay within 0.35 nV of the search's readings. The deck runs at trtol 7, where two searches of the same netlist with different level sequences give trip points up to 1.6 mV apart and trtol 1 moves the outer ones by up to 2 mV; trtol 1 would cost 1.7 times the CPU a clock, and the failure notes give the runs. The second integrator's time constant and slew rate come from the 275 mV warm-up step. At ss_cold the fit reads 2.68 ns and 113 V/us (clean-clone runs of 37a38e0 and 9995a48), because I2 there still moves on a tail of about 12 ns at the end of the window, which the fit takes as settled; the interstage gain carries that unsettled part, and the failure notes give the details.

The element steps are the mean step of the loop_filter fit, plus and minus half the difference of the +1 and -1 steps, shared out in proportion to each element's capacitance, so an extraction difference between elements, or a sample's random capacitor mismatch, reaches the model as an element error. The difference comes from the level clocks, each compared with a zero clock that ends on the same input edge and follows a zero clock: the sum of a group's +1 and -1 steps less those of their zero clocks is the difference times the group's summed weights, plus a part that does not grow with the elements, plus what a static input nonlinearity leaves. A group's two inputs lie symmetric about 0.05 V and not about zero, so a cubic input term leaves a part that grows with the square of the group's size. Each order runs every size over a partition of the eight elements: the group of eight, the fours 0, 1, 6, 7 and 2, 3, 4, 5, and the pairs 0-7, 1-6, 2-5 and 3-4, each mirrored about the half tile in the middle of DAC1's row of switch tiles, so that a linear drift along the row or an even and odd pattern leaves every group of a size the same mean. The groups of a size share their two reference clocks. The solve takes each size's partition sum, so the difference is the mean over all eight elements, weighted by their capacitances, with the constant rest and the square part beside it. The first order runs eight, fours and pairs, and the second the same groups backwards, so a memory of the run longer than one clock moves the two apart. Each part is the mean of the two orders, and its uncertainty is the root sum square of their spread, the groups' scatter about the solved parts within each size, and the numerical part (0.375 uV a step, from a reltol change in scratch runs). The groups' residual about the solve is printed and must stay within 7 uV rms, or the block run stops. The model takes each part that exceeds three of its uncertainties. A square part is drawn as a cubic term c3 u^3 of the input that the first integrator samples, c3 = -s/(6 x 0.05 V x (0.1 V)^2 x g1) for a square part s. A fifth-order input term alone leaves -5.12 times its square part in the difference, so where the square part stands out the model takes the difference at the larger of its cubic and fifth-order readings that stands out, which keeps it from being optimistic about either. A silent set (the sine bench's, whose model runs without noise to compare the decimated sine with the transistors) runs the loop filter deck's 22 fitted clocks and then 24 zero clocks, in place of the 4 zero and 67 level clocks, and reads OTA1's offset over the zero clocks as the full set reads it over its zero and level clocks: its model takes the +1 less -1 difference of the fit's own element clocks where it exceeds three of the fit's standard errors, and draws no square part, which only the level clocks measure. The largest square part so far (ss_cold, clean-clone run of 1efbc95) left 29.7 uV in band at -3 dBFS, about 0.015 mV at the modulator bench's 0.25 V input against model_agreement's 4 mV, and the chopper step is read across phase 1, where no element integrates. The noise is drawn as it was measured, from fixed seeds. kT/C is white, with 4kT (C + Ctw)/Cs^2 a clock at the corner's temperature (C the sampling capacitance with the half element, Cs the part that samples the input, Ctw the top-plate wiring of int1_noise's referral, 30 fF a side in its deck against 23.5 fF in the extracted DAC1). The OTA's white part is spread over every clock. Its flicker part is a 1/f sequence of density K/f (`model/noise.py`, spectral shaping of white noise over at least four times the record), over each SNDR record and continuous over the eight records of an element test. A record that lacks any figure stops the model with a message, and it never falls back to an ideal value.

The modulator bench runs ten coherent tones at -3 dBFS for 65536 clocks each with a Hann window: the highest odd bins whose second, third and fifth harmonics still lie in the band (62.38, 41.63 and 24.78 kHz), where the first-order shaped DAC2 error and the second-order shaped trip-point errors are least suppressed, beside 10.13, 20.14, 31.13, 50.17, 83.13, 99.98 and 120.00 kHz. It counts every in-band bin other than the tone as noise or distortion, prints each draw's SNDR at every tone, and reports the worst tone and names it. A corner has no mismatch, so there the bench adds four fixed-seed draws, each of fifteen trip-point errors at the comparator row's 1 mV bound and of every DAC2 unit, p and n sides on their own, at the kit's capacitor sigma for the unit's area (0.222 % for the 20.3 um2 units, seeds 9001 to 9004), and reports the worst, and it reports the same four draws at 0.5 mV (sndr_next_db), the comparator's next bound, at the tone that set the row. Each comparator's decision noise, from the comparator noise block run, is drawn every clock, independent from comparator to comparator. It runs the SNDR with the chopper on (sndr_db, the row) and, at that tone, off (sndr_unchopped_db, reported). DAC2's part and the error table take the worst tone too. The overload check runs the 20.1 kHz tone with OTA1's offset moved by plus and minus three times the ota1_offset bound (4.5 mV) and reports the least distance of I2 from the flash's overload edges, half a trip spacing beyond the outer trip points (overload_margin_mv, negative where I2 passes an edge), and the lower SNDR (offset_sndr_db). At a mismatch sample the block runs measure the circuit's own random element capacitances, DAC2 bits, trip points and offsets, and no draws are added. Its SNDR is an estimate, since it includes the .noise estimate. mismatch_suppression_db compares the in-band power of the element error with the pointer frozen at each of the eight positions against rotation, with the tone's signal bins left out of both records, since a frozen pointer turns much of the element error into a gain error that costs no SNDR. It is the power mean over the positions, and the lowest and highest position are reported. The bench also prints an error table: the in-band power at -3 dBFS of each part of the error, each from a run of that part alone on the ideal loop of the corner's coefficients, with their root sum against the full model's total (see below). For the element test the bench first runs the tester's level search (see Element test procedure) on short model records of 1088 clocks at position 0 over 200 fixed-seed trip-point draws at the comparator row's bound, seeds 1 to 200, which hold the SNDR row's four and draw 11, whose comparators 8 and 9 at +4.5 and -11.1 mV leave the code 9 bin narrow at +0.175 V. It prints the count refused at every level and the levels chosen, and element_test_refused, the draws that every level refuses. At a sample the search runs once on the sample's own trip points. It then writes model records of 16384 clocks at each chosen level with the pointer frozen at each position, for the SNDR row's four draws and the worst-conditioned accepted draw (at a sample, the sample itself), for eight injected sets of element errors (a known alternating set of +-0.5 % and seven fixed-seed random sets, largest 0.5 %, sum zero), each with its own noise seeds, and runs them through the test procedure. The eight records of one set are taken as a tester would, 1 ms apart, with the OTA's flicker noise running on through the gaps. error_pct is the worst difference between a recovered error and the model's element error against the mean (the injected error together with the extracted or sampled one) over those devices, with the chopper on, and a device that the search or the procedure refuses prints 100 %. At a corner the bench repeats the recovery of the first draw with the chopper off (error_unchopped_pct, reported).

`modulator` runs the transistor deck, then the model silent on its full set's parameters from the transistor run's own integrator states at the end of phase 2 of clock 23, ahead of the chopper toggle that the model applies itself, and prints agreement_mv at a corner, the difference of the two means over clocks 24 to 119, input-referred (at a sample it is reported, not judged). At every corner and sample it prints each clock's code and I1 at the end of phase 1 of both, the clocks two or more codes from code 10 in each, and two I1 steps of each: across the gap and phase 1, as the mean of the two toggle directions so that OTA1's offset cancels, and in phase 2 of the clocks at code 10. At a sample it also compares, where OTA1's offset is real, the I1 step across the chopper toggles: I1 at the end of phase 1 less I1 at the end of the phase 2 before it, signed by the toggle's direction and averaged over the record, so that what moves I1 the same way at every toggle cancels. The transistors' step has an uncertainty, the standard error of the toggle steps about each direction's mean (about 6 to 7 uV). step_deviation, the row's figure, is the model's step less the transistors', taken in the direction of the transistors' step, over the larger of 5 % of the transistors' step and two of its uncertainties, so a correct model meets it on a die whose offset is too small for a 5 % ratio to judge. step_ratio and step_error_uv, the ratio and the difference of the two steps, are reported. The block runs at a sample draw the whole circuit's own devices (see Behavioural model), so the model's flash, elements, DAC2 and OTAs there are the circuit's. `modulator_sine` does the same on the sine at tt, and its agreement_db compares the two sinc3-decimated outputs over clocks 24 to 119 (model code k belongs to transistor clock 24 + k).

## Element test procedure

A tester measures the eight DAC1 elements at one DC level with the pointer frozen at each position, and `python3 -m model.procedure RECORD ... [--output FILE]` recovers each element's error relative to their mean and the modulator offset. The procedure reads each record's position from its own ptr samples, forms each record's element usage with a window that is flat with raised-cosine ends of one eighth of the record (the smooth ends take out the end terms of the loop's shaped error, the flat middle averages the white noise almost as well as a plain mean), and solves the eight errors and one constant by least squares.

The level is chosen on each device, because the comparators' own trip-point errors set the code mix of a record. At one level the usage matrix is circulant, so its singular values are the DFT magnitudes of one record's element usage. `python3 -m model.procedure --check RECORD` reads one short record (at least 1088 clocks at a frozen position) and prints that smallest singular value. It exits 0 when the value reaches 0.4, 3 when it does not, and 1 on a bad record. The tester takes the eight records at the first of +0.175, -0.175, +0.275, -0.275, +0.375 and -0.375 V whose check passes, and a device that no level passes is refused (`procedure.LEVELS_V`, `procedure.choose_level`). The datasheet gives the steps.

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

The procedure refuses with a message and a non-zero exit, writing nothing, a record that breaks a rule above, two records at one position or a missing position, a usage matrix whose smallest singular value is below 0.3 (which refuses +0.05 V, where every element sits at zero), and an `--output` that names one of the records. The element errors are given in % of the mean element and sum to zero. The offset is input-referred in mV, such that the DC input plus the offset equals the record's mean DAC1 level with a nominal 0.05 V half element, so an error of the half element shows up in the offset.

The procedure's own tests run on records of an ideal loop (`tests/record_writer.py`, ideal integrators and trip points, 0.215 mV of white input noise a clock, the pointer of `model/allocation.py`), so their figures show the procedure's arithmetic and not what a tester will see. On 16384-clock records at +0.175 V they recover every injected set within 0.0054 % of a unit element, and within 2.3e-6 % with the noise off, and the smallest singular value is 0.49 to 0.50 (0.003 at +0.05 V), from `python3 -m pytest -s tests/test_procedure.py` on a025cbb. The figure for the circuit is the modulator bench's error_pct, whose records carry the measured white and 1/f noise.

## Allocation logic bench and flow

`benches/logic.py` writes expected vectors for the allocation logic from `model/allocation.py`, 945 clocks in all. They cover:

- every code at every pointer position in barrel shifting, and every code at every plus and every minus pointer in data-weighted rotation, with the mode entered at each of the eight pointer values,
- freeze at each position and ptr_set changes while frozen,
- dwa_en pulsed for one clock either way, changed while frozen, and held, raised and dropped through reset,
- resets in the run with and without a freeze held through them, and a reset pulse between two rises,
- 400 clocks of random tester inputs with thermometer bubbles.

An Icarus testbench around `rtl/allocation.sv` (`tests/cases/allocation_logic_tb.sv`) checks all seven outputs (p, n, z, bin, code, ptr and chop) 60 ns after every phase 1 rise, so the minus pointer shows in the n word. The reset test then checks that no output is unknown after reset, and the release sequence of both modes at nine offsets of rst_n to the rise, with the minus pointer read through the n word of a code 7. The bench prints failures and reset_unknowns.

`flow/run_flow.py` runs the stock OpenROAD flow scripts for ihp-sg13g2 on the logic into `build/flow/` and times the routed design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. The platform has one set of extraction rules, so both corners use the same parasitics. The flow prints the worse setup and hold slack of the two corners and the detailed-route violations. The ports are constrained as follows.

| Ports | Constraint | Reason |
|---|---|---|
| clk (phase 1) | 125 ns, uncertainty 0.2 ns setup and 0.05 ns hold, 5 % derate on cells and nets | 8 MHz |
| therm[14:0] | input delay 8 ns max, 0 ns min | the comparators decide 0 to 8 ns after the rise, and the SR latches hold the old value until it |
| every output | output delay 65 ns max (settled by 60 ns after the rise), 0 ns min, 25 fF load | settled at the phase 1 fall, which leaves the 2.5 ns before phase 2d for dac1_drive |
| freeze, ptr_set, chop_en, dwa_en, rst_n | zero input delay, 5 ns maximum delay, no hold check | asynchronous tester pins, the bound keeps the ptr_set bits together |
| every input | driven by sg13g2_buf_1 | a minimum cell stands for the SR latch and the tester buffers |

The timing script also reports the pointer adders, the paths from therm to the plus and minus pointer registers, at both corners. The planted logic faults turn the rotation the wrong way (`tests/faults/allocation_rotation_direction.patch`), hold chop when chop_en falls (`tests/faults/chop_held_when_disabled.patch`) and place the -1 elements of data-weighted rotation from the plus pointer (`tests/faults/allocation_shared_minus_pointer.patch`), and logic_failures catches each.

## Cost of the sign-off run

The sign-off run is counted in MOSFET evaluations (each ngspice run's MOSFETs times its Newton iterations), which do not follow the machine's speed. `make test` prints the count at its end with the share of the cores that the run kept busy, and [doc/cost.md](doc/cost.md) gives each bench's count and the counted schedule of the block runs. In the clean-clone run of 967deaa, with the offset-storage flash, the sign-off took at least 2723.2 million MOSFET evaluations, 1.1994 of the at least 2270.5 million of a fresh clone of 9da2303 run the same way, against the bound of 1.2 with the flash in; it is a least count, since two flash trip tries stopped before they printed their iterations, so the bound stands on the pending list. It took 404.5 CPU minutes and 56.9 minutes on 8 cores (88.8 % of them kept busy), and the whole CI 61.7 minutes with the speed reference deck at 15.7 s, about 118 minutes at a 30 s reference. The flash added 817.7 million to the run of 9c57efd (1905.6 million), most of it in the whole-circuit transients. The clean-clone run of 9c57efd took 246.6 CPU minutes and 32.2 minutes on 8 cores (95.6 % kept busy) and 35.4 minutes of CI at 12.8 s, the clean-clone run of 0d4abe7, on the decks of 9da2303, took 271.9 CPU minutes and 43.2 minutes of CI at 12.5 s, and a clean clone of 9da2303 took 491 CPU minutes and 84.3 minutes at 29.0 s.
