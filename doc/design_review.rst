Design review
=============

The plan was reviewed before any circuit was designed, by three independent readings of the specification and the plan. Each finding below was shown with a worked failing case, and the plan was changed as stated. No requirement was eased. The last column names the bench or run that covers the finding, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DAC2 top plates tied to OTA2's virtual ground give back in phase 1 the charge of phase 2, so b2 integrates to zero and the loop poles move to abs(z) = 1.41.
     - serious
     - DAC2's top plates share sampler2's switched top-plate nodes (vcmi in phase 1, virtual ground in phase 2).
     - ``modulator_dc`` and ``modulator_sine`` (whole circuit with DAC2 on the shared top plates) convert and track.
   * - R2
     - OTA2's phase 1 network (beta 0.9, 0.3 pF) has a crossover 5 to 6 times that of phase 2, so a margin checked in phase 2 alone leaves about 30 degrees when the flash samples.
     - serious
     - The loop benches run both phase networks, differential and common mode, and each row takes the worse.
     - ``ota1_loop`` and ``ota2_loop`` print each network's figures and the worse of the two.
   * - R3
     - With four CMFB switches one plate of each refresh capacitor never moves, so the control node floats or is pinned and the output common mode is not regulated.
     - minor
     - Eight switches per OTA, both plates of each refresh capacitor switched.
     - ``startup`` (from a supply ramp with discharged capacitors, worst common-mode error after 40 clocks).
   * - R4
     - With a fixed bench current the PMOS overdrive grows 1.58 times from -40 to 125 C, so the input stack needs 1.11 V at ss_hot.
     - serious
     - Every stack is budgeted at ss_hot and ss_cold, with overdrives near 0.10 V at -40 C.
     - ``ota1_loop`` and ``ota2_loop`` print an operating-point table of every OTA device with its margin to saturation at each corner.
   * - R5
     - With a1 = 0.25, I1 peaks at 0.754 V at ss_hot and the gain there falls to 40 dB, an unshaped error that the gain row at 0.6 V never sees.
     - serious
     - a1 = 0.2 (CI1 = 2.5 pF, Ca2 = 1.25 pF, a2 = 1.25), peak 0.725 V.
     - ``ota1_loop`` and ``ota2_loop`` print the gain at both ends of the -3 dBFS swing. The model takes each OTA's gain at 19 output levels from the ``ota_transfer`` block run (``model/blocks/ota_transfer.py``) and applies it at every clock.
   * - R6
     - Calibration records at +0.05 V give a usage matrix with a smallest singular value of 0.0034 and element errors 1 to 2 % wrong.
     - serious
     - Records at +0.15 V, position from each record's ptr samples, refusal of a changing ptr and of a singular value below 0.3.
     - ``model/procedure.py`` with ``tests/test_procedure.py`` (a +0.05 V set refused, a ptr change refused), and the ``calibration`` bench on model records at +0.15 V. In the clean-clone run of f4af513 the smallest singular value at +0.15 V was 0.37 to 0.56 at tt, ss_hot and ff_cold, but 0.293 for one set at ss_cold, which the procedure refused: the loop's 10, 8, 10, 8 runs leave only 26 to 32 % of the clocks on code 9 there. The calibration row is on the pending list.
   * - R7
     - A 96-clock mean of the noisy model misses the true level by up to 2.1 mV, so two honest runs can differ by 4.2 mV against the 4 mV agreement row.
     - serious
     - The model mean is averaged over 32 seeds.
     - ``modulator_dc`` runs the model silent from the transistor run's own states (R16), so the seed noise that this finding measured does not enter the agreement figure, and no seed average is needed.
   * - R8
     - A model that falls back to ideal elements when extraction fails reports the ideal 79 dB.
     - serious
     - Element charges come from a block run of this run's netlist, and the model exits non-zero without them.
     - ``model.modulator.Parameters.from_blocks`` refuses a block record with any figure missing, and the ``dac1_elements`` block run reads the element capacitances of this run's netlist (extracted DAC1). ``tests/test_model.py`` removes a figure and expects the refusal.
   * - R9
     - An unclipped model driven at +0.8 V never recovers, its quantizer input reaching 340 V.
     - minor
     - The model clips each integrator at its measured range.
     - ``model/modulator.py`` clips each integrator at the range of the ``ota_transfer`` block run.
   * - R10
     - 13 whole-circuit runs, a fault aimed at dc_error and an unmeasured point density could take CI past its time-out.
     - serious
     - Circuit faults are aimed at block rows, whole-circuit benches get 60 minutes, and the first bench measures its cost.
     - ``modulator_dc`` prints its time points a clock and CPU time, and the README records them. The planted OTA fault is aimed at ``ota1_gain``.
   * - R11
     - The OTA slews (CI1 + CL) x 0.1 V rather than CL x 0.1 V, so the allowed time constant falls from 7.2 to 6.6 ns.
     - minor
     - Time constant at most 6 ns at ss_hot.
     - ``int1_settle`` (full-scale step to 0.1 % at every corner).

Review of the changed plan
--------------------------

After the first circuit was measured, the plan was changed and read once more against the specification, the locked rows and the first circuit. Each finding below was worked as a case and checked against the plan and the circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The DC run took 18.8 CPU minutes and the sine 25.2, so nine transients and start-up came to 190 CPU minutes before the loop benches, extraction and faults, and a two-core machine could not finish CI in 120 minutes.
     - serious
     - Each 120-clock transient is brought to about 12 CPU minutes, the sine record shrinks to 24 + 96 clocks, and the whole sign-off run is held to 180 CPU minutes with each bench's time in the README.
     - The README's cost table, sampled from the processes of the final clean-clone run, with the CPU time of each bench at each corner. The run stays over its budget, and the item is on the pending list with its three recorded attempts at step control and bench settings.
   * - R13
     - A comparator designed for 6 mV puts about 0.5 pF on each OTA2 output, and taking the 0.25 pF output capacitor out of the shared ota cell would also take it from OTA1.
     - serious
     - OTA output capacitors are set at the integrator level, and ota2_loop loads OTA2 with the flash as each phase sees it. OTA1 keeps 0.25 pF, and OTA2 takes the PMOS-input flash as its load, with no capacitor of its own.
     - ``ota2_loop`` at every corner, with the flash and its kickback dummies in each phase's clock state (75.4 to 77.4 degrees in the worse network).
   * - R14
     - No gating row saw random comparator offsets, so a 15.9 mV comparator and a perfect one gave the same figures.
     - serious
     - A row of the project's own configuration holds the trip-point sigma to 6 mV at tt over 20 samples, and model_sndr adds fifteen fixed-seed trip-point errors at that bound in four draws and reports the worst.
     - The comparator_offset row on ``comparator_trip`` (20 samples at tt) and ``model_sndr`` (four draws at 6 mV on the trip points of the ``flash_trip`` block run).
   * - R15
     - A reset synchroniser that also clears the tester synchronisers makes a freeze held through reset act four clocks after release, and normal mode run on (n - 2) mod 8.
     - serious
     - Only the pointer is released through the reset synchroniser. The freeze and ptr_set synchronisers keep sampling during reset, and the README's timing table states the release sequence.
     - ``test_allocation_reset`` with freeze held through reset, the model's pointer against the README's release table (``test_model_allocation``), and the logic bench (rows logic_failures and logic_reset), whose vectors hold resets in the run with and without a freeze held through them.
   * - R16
     - The 13 mV kickback shift of the trip points raises the 96-clock window error to about 4.25 mV, above the 4 mV agreement row.
     - serious
     - The DC bench runs the model silent with this corner's trip points, started from the transistor run's integrator states at clock 24.
     - ``modulator_dc`` (command): its agreement_mv compares the transistor and model means over clocks 24 to 119, listed in as_printed.

Review of the first circuit
---------------------------

The first circuit was read as at a design review (netlists, benches, the sign-off run and whole-circuit runs beyond the benches). Each repair below is fixed at its cause and noted in the failures log where it is a design failure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - In a 0 V whole-circuit run at tt the ptr outputs read 0, 2, 4, 6, 0, ... because the logic is clocked twice at every phase 1 rise, so the rotation used four of its eight positions while the cosimulation test, clocked by an ideal 0.2 ns edge, passed.
     - serious
     - The allocation bridge senses the clock at one threshold, half the supply, so it never passes the unknown state that Verilog counts as a second rising edge. The data inputs keep their band between two thresholds.
     - ``test_allocation_cosim`` clocked through a 0.30 ns and a 3.0 ns edge (both fail with the old bridge), and the pointer_dc and pointer_sine rows on ``modulator_dc`` and ``modulator_sine``.
   * - R18
     - ota2_loop's operating point fell back to a transient at every corner (517 to 1120 s a corner) and its swing-end hold did not converge at ss_cold, so its 51.3 dB was not valid.
     - serious
     - The bench builds one network a phase and excites its four injections by alter, finds its operating points by source stepping, and gives floating nodes a 10 TOhm path to ground.
     - ``ota2_loop`` at every corner: with the PMOS-input flash every operating point converges directly by source stepping, with no transient fallback in any log, and every swing-end hold gives its gain.
   * - C1
     - The comparator trip point had a sigma of 15.9 mV at tt, 0.64 of the flash step, which leaves the 70 dB row no margin.
     - serious
     - PMOS input pairs of 8 um by 0.4 um (4.82 mV), one shared clock inverter, and one kickback dummy on each of the flash's input nodes. The earlier whole-circuit failures of a PMOS flash came from logic outputs that the cosimulation lost at xtrtol 2 with one threshold on every logic input, not from the comparator.
     - The comparator_offset row on ``comparator_trip`` (20 samples at tt), the flash trip block runs of ``model`` (the trip points with the kickback in the loop's network), and the whole-circuit DC runs at every corner and sample. ``flash_kickback`` first covered the kickback and is retired (R72).
   * - C2
     - rst_n reached the pointer asynchronously, so a release near the phase 1 rise could leave the pointer one step off.
     - serious
     - The pointer reset is released through a two-flop synchroniser on the phase 1 clock (asynchronous assertion, synchronous release).
     - ``test_allocation_reset``: releases at nine offsets from -60 to +60 ns around the rise, in normal mode and with freeze held through reset (300 checks, of which the old logic fails 36).
   * - C3
     - The start-up bench read 26.8 mV at ff_cold against 25 mV, set by glitches after the phase 1d and phase 2 rises.
     - minor
     - Sampler2's sampling gates are 8 um instead of 12 um and its phase 2 top-plate gates 2 um instead of 4 um, because their switching charge reached both OTA outputs.
     - ``startup`` at every corner (worst 22.0 mV at ff_cold).
   * - C4
     - The README's cost section quoted time points from a run with a behavioural OTA stand-in and an 8-clock figure from a scratch run it did not name.
     - minor
     - The cost figures are replaced by those of the final sign-off run, each naming its run.
     - The README's cost table.
   * - C5
     - The DC and sine decks repeated the code-sampling loop, and the sine deck wrote its stimulus as literals that copied its parameters.
     - minor
     - The transient and the code and pointer record are in benches/modulator_run.spice, which both decks include in their control block, and the sine stimulus is written from the deck's own parameters.
     - ``modulator_dc`` and ``modulator_sine`` in every run, and ``test_sine_tracking``, which takes the record length from the stimulus.
   * - C6
     - The planted OTA fault was caught because three of its four runs gave no value, not because the gain fell below 55 dB.
     - minor
     - The fault draws the PMOS cascodes of the OTA as one finger at minimum length instead of eight fingers at 0.5 um.
     - The [[fault]] entry on ota1_gain: 41.7 to 49.5 dB at the four corners, every run measured.
   * - C7
     - int1_settle settled against the value at the end of its own 60 ns phase 2, so a slow tail could hide inside its reference.
     - minor
     - The phase 2 of the step's clock is held for 240 ns and the run ends there, so the reference is the value at its end and its first 60 ns are a normal phase 2.
     - ``int1_settle`` in the dac1 configuration, on the extracted DAC1, at every corner.

Second review of the plan
-------------------------

A second reading of the plan and the specification worked two cases through the model. Both held, and the model follows both rules.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model's SNDR counted kT/C noise but not the OTA's, so a circuit whose OTA1 noise alone takes the total past 126 uV could print a passing model_sndr. The .noise estimate now gives 44 to 86 uV for the OTA's in-band share, well above the 30 uV of the plan's budget.
     - serious
     - model_sndr adds the same corner's ota_noise_uv (the OTA's share without kT/C) to its input noise, exits non-zero when it is missing, and says that its SNDR includes an estimate.
     - ``model_sndr`` at every corner, on the ``int1_noise`` block run of the same corner. ``tests/test_model.py`` checks the input noise against kT/C and the OTA figure, and that a record without ota_noise_uv is refused.
   * - S2
     - With no tone frequency given, any tone above 41.7 kHz puts the third harmonic out of band, so a 45 dB swing-end gain could pass at 60 or 125 kHz and miss 70 dB at 20 kHz.
     - serious
     - model_sndr runs two coherent tones at -3 dBFS, one below 25 kHz so that the third and fifth harmonics are in band and one near 120 kHz, counts every in-band harmonic as distortion and reports the worse tone.
     - ``model_sndr`` at every corner (tones near 20.1 and 120.0 kHz, 65536 clocks, Hann window). ``tests/test_model.py`` checks that harmonics count as distortion.

Review of the built specification
---------------------------------

With every part of the specification built, the circuit, its benches, the model, the procedure and the sign-off run were read again, once as an analog designer and once on how each figure is obtained. R21, R23, R31 and R32 belong to the chopped first integrator, which is the next step of the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The block runs were shared between modulator_dc, model_sndr and calibration through a cache under build/blocks/, keyed without the kit's model files, ngspice or the OSDI build, and two of the three benches held no decks or logs for the parameters that they used.
     - serious
     - The cache is removed. Every bench that needs block runs runs them in its own folder (``SIGNOFF_DIR/blocks``) and writes its record there for its own use. The model's figures come from one command bench, ``model``, and the block runs of one corner are made short instead of shared.
     - ``model`` at the four corners and four samples, ``modulator_dc`` and ``modulator_sine`` on their own block runs; ``model/blocks/`` and ``model/corner.py`` hold no cache and read no other bench's folder.
   * - R20
     - The model drew the OTA's in-band noise, mostly flicker, as white noise spread over every clock, so a 16384-clock record mean carried about 4 uV of it and the element recovery looked several times better than a tester would see.
     - serious
     - int1_noise prints the OTA's white part and its flicker coefficient from a W + K/f fit of single-frequency .noise runs from 1 kHz to 2 MHz. The model draws kT/C and the white part as white noise and the flicker part as 1/f noise (``model/noise.py``), over each SNDR record and continuous over the eight records of an element test with 1 ms gaps.
     - ``int1_noise`` at every corner (the fit must meet every point and a 1 kHz to 125 kHz band run within 3 %), ``tests/test_int1_noise.py``, ``tests/test_noise.py`` (slope, level and a factor of 2 in K) and ``tests/test_model_bench.py`` (the flicker runs on across the records and their gaps).
   * - R21
     - OTA1 noise is three times its budget and mostly flicker.
     - serious
     - OTA1 is chopped at 4 MHz (``cells/chopper.spice``), and the model multiplies its offset and 1/f noise by the chopper state. OTA1 is its own cell (``cells/ota1.spice``) with long sinks that carry less gm than the input pair, 15 uA loads and a 1.25 pF load, which took its white part from 38.8 to 27.2 uV at tt before the chopper's own 16 uV. The CMFB's share of the sinks is 25 uA in the sinks' own finger, so the sinks' total gm and noise stay, and a quarter-scale replica of a folding node sets the CMFB reference, which puts the static output common-mode error at 2.2 to 7.5 mV over the corners, against 3.5 to 27.1 mV before (scratch operating-point runs of OTA1 alone; the start-up row covers it in the loop).
     - ``int1_noise`` and ``model`` at every corner in the clean-clone run of cf68e88, where calibration is met at every corner with the chopper on and missed with it off (both printed), and ``tests/test_model.py`` (the chopped offset leaves the mean, chopped 1/f noise leaves the band).
   * - R22
     - The element test took its records at +0.15 V, the code 9 level, where the loop's limit cycles set the conditioning, and the three injected sets shared one noise draw per position.
     - serious
     - The records are taken at +0.175 V, between the code 9 and code 10 levels, and error_pct is the worst over eight injected sets (the alternating set and seven fixed-seed random sets), each with its own noise seeds.
     - ``model`` at every corner and sample (smallest singular values in its log), ``tests/test_model_bench.py`` (eight distinct sets summing to zero, the level between two quantizer levels) and ``tests/test_procedure.py`` at +0.175 V.
   * - R23
     - OTA1's PMOS cascode leaves saturation at the -3 dBFS swing end at ss_hot.
     - serious
     - The OTA1 redesign mirrors its loads from a reference at 1.25 uA a finger and runs 15 uA in the cascodes, which leaves the PMOS cascode 27 mV in saturation at the 0.725 V swing end at ss_hot. The ota1_swing_gain row of the project's own configuration binds the worse swing-end gain of ota1_loop to 55 dB at every corner.
     - ``ota1_loop`` at every corner in the clean-clone run of cf68e88 (ota1_swing_gain), with the chopper held straight in its networks.
   * - R24
     - The loop-filter block run never bounded its fit residuals and loaded I2 with 75 fF instead of the flash.
     - moderate
     - The block run fails when a fit residual exceeds its stated bound. The second integrator's time constant and slew rate are taken where I2 drives the flash as in the loop: in the flash trip run, from a 275 mV step of I2 in its warm-up, the largest step that the loop-filter run settled. The loop-filter run itself leaves the flash out, which moved its interstage gain, offset of I2 and DAC2 weights by at most 20 uV of I2 at tt (scratch runs on the netlist of the clean-clone run of cca374d).
     - The loop_filter and flash_trip block runs of ``model``, ``modulator_dc`` and ``modulator_sine`` at every corner, and ``tests/test_loop_filter.py`` and ``tests/test_flash_trip.py`` (known-answer fits, a disturbed clock that fails the bound, a garbled table, and a synthetic flash trip record whose I2 settles at a known time constant).
   * - R25
     - The model's SNDR and suppression saw only the extracted element errors, never the kit's random capacitor, comparator and OTA mismatch.
     - moderate
     - The model bench also runs at the four mismatch samples at tt, where its block runs measure the sample's own element capacitances, trip points and offsets, and no trip-point draws are added.
     - The model_sndr_mismatch row of the project's own configuration on ``model`` (four samples, at least 70 dB each).
   * - R26
     - The agreement row compares two means at the code 10 level, so it moves in steps of 1.04 mV and cannot see a dynamic error of the model.
     - moderate
     - modulator_sine runs the model on the same sine from the transistor run's states at clock 24 and compares both decimated outputs.
     - The sine_agreement row of the project's own configuration on ``modulator_sine`` at tt, and ``tests/test_sine_tracking.py``.
   * - R27
     - The test record writer had its own release sequence, and its recovery figure was quoted as the procedure's accuracy.
     - minor
     - The writer takes the pointer from ``model/allocation.py``, and its figure is labelled as an ideal-loop case.
     - ``tests/test_procedure.py`` through ``tests/record_writer.py``, and the README and datasheet wording.
   * - R28
     - The input drive was not specified, though DAC1 takes code-dependent charge from the input at each phase 1 rise.
     - minor
     - The datasheet states the source impedance that the rows hold for.
     - The datasheet's input section. No bench runs a larger source impedance yet.
   * - R29
     - The 76 dB budget booked too little quantisation and OTA noise, and the model drew kT/C as 4kT/C.
     - serious
     - The model draws kT/C as 4kT C/Cs^2 a clock, with C the sampling capacitance with the half element and Cs the part that samples the input. The comparator part waits for the comparator's redesign.
     - ``tests/test_model.py`` (the kT/C and white OTA parts of a block record). The comparator part is not built yet.
   * - R30
     - The 400 CPU-minute cap could not hold at trtol 1.
     - serious
     - The whole-circuit transients run with the d_cosim delay at 10 ns and xtrtol 7. A run that stops on "timestep too small" at that setting, as one of the nine did in the clean-clone run of 35991a1, is run again at trtol 1 by the bench command, and every record check holds at 0 at every corner and sample either way.
     - The code_dc, pointer_dc and elements_dc rows at every corner, the same checks in the four samples' logs, pointer_sine and elements_sine, and the README's cost table.
   * - R31
     - The chopped offset reaches I1 directly, as a step of 2 (1 + Cp/CI1) Vos at each toggle.
     - serious
     - The model applies OTA1's offset and 1/f noise with the chopper's sign at the input of the integration and as the I1 step at each toggle, scaled by 1 + Cp/CI1 with Cp the OTA input with its chopper (an AC run of ``ota_transfer``) and the route. The offset comes from ota_transfer's zero crossing, and loop_filter holds the chopper straight. The model bench checks I2 and the SNDR at -3 dBFS with the offset at three times the ota1_offset bound (4.5 mV).
     - ``model`` at every corner (overload_margin_mv and offset_sndr_db, reported), the ota1_offset row (sigma of 20 samples at tt), ``tests/test_model.py`` and ``tests/test_ota_transfer.py`` (the OTA1 input record).
   * - R32
     - The toggle instant did not match its source.
     - moderate
     - chop leaves the logic with the pointer and the flow bounds its output delay to 15 ns. The chopper takes it through a master latch open in phase 2 and a slave latch open from the phase 2 fall to the phase 2d fall, so the quads change state before the next phase 1, when the virtual grounds are settled, and I1 settles in phase 1 before Ca2 samples it. A toggle 10 ns after the phase 1 rise had left 1.9 to 6.0 mV of offset, as the failure notes record.
     - ``flow`` (chop's arrival), ``logic`` (chop in every vector and after reset), the whole-circuit benches with chop_en high, and a scratch transient of both integrators with one mismatch sample (-0.002 mV at tt, -0.009 mV at ss_hot).

Review of the chopped first integrator
--------------------------------------

With the chopper and the redesigned OTA1 built, the first integrator and the model were read again, once as an analog designer with probed runs of int1_settle, ota1_loop and startup at the corners, and once on how each model figure is obtained, with the model bench's own functions run on the block runs of a clean-clone sign-off run. R49 belongs to the data-weighted mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - The mismatch suppression counted the tone's gain error as mismatch noise: with the extracted tt elements, 22.8 of the frozen record's 24.4 uV in band sat in the tone's bins, and no test pinned the figure.
     - serious
     - The measure leaves the signal bins out of both records and takes the power mean over the eight frozen positions, with their range printed.
     - ``model`` at every corner and sample (mismatch_suppression_db with its lowest and highest position), ``tests/test_model_bench.py`` (one element 0.2 % high against an ideal loop written in the test, the signal bins left in, and the frozen runs swapped for rotating ones). The stretch row stays unmet under barrel shifting by one position and is on the pending list.
   * - R34
     - The chopper's step of I1 was compared with the transistors nowhere, since every corner has zero offset.
     - serious
     - The model is compared with the transistors at the mismatch samples, clock by clock.
     - ``modulator_dc`` at every mismatch sample (its own block runs, which draw the circuit's own devices there, and the model from the transistor run's states, compared with the transistors on the codes and on I1 at the end of phase 1 clock by clock, as at the corners, and on the I1 step across the toggles, held by the chop_step row, first to 0.95 to 1.05 times the transistors' and now by step_deviation, R71), ``tests/test_model_bench.py`` (the step row fails a step doubled, removed or reversed, a known step read with both directions), ``tests/test_model.py`` (the step's size and sign in an ideal loop with a 1 mV offset). The comparison found the model's step wrong in sign and size, because OTA1's offset came from the OTA transfer run, whose OTA1 is another draw of the kit's mismatch than the circuit's; the offset now comes from the loop filter run (failure notes).
   * - R35
     - The element test refuses dies whose comparators meet their row.
     - serious
     - The recovery runs with the trip draws and at the samples, and the level is chosen from a short record of the device.
     - ``model`` at every corner (the level search over 200 draws with the R35 draw among them, error_pct over the SNDR row's four draws and the worst-conditioned accepted draw) and sample (calibration_mismatch on the sample's own level search). The element_test_refused row is unmet at 6 mV and on the pending list.
   * - R36
     - The OTA's noise share was referred through the charge on CI1, which also holds the OTA's input and quad capacitance, so ota_white_uv read 33.8 uV at tt where the units' charge gives about 18 uV.
     - serious
     - int1_noise senses the charge that the units and the top-plate wiring carry away when phase 2 opens, each unit across its plates, with the gains set from the deck's own capacitances. A check source in series with one OTA input, a plain wire in every other run, must come out at (C + Ctw)/Cs of its density within 1 %.
     - ``int1_noise`` at every corner (the check and the gains read back from the deck), ``tests/test_int1_noise.py`` (the check on a known case, the old referral and a doubled reading refused, a missing or garbled check file).
   * - R37
     - The I1 step counted the OTA's gates inside the input quad, which keep their charge across a toggle, so k was 1.153 at tt.
     - minor
     - Cp is the capacitance outside the input quad, an AC run of ``ota_transfer`` with every chopper switch off, with the 20 fF route.
     - ``ota_transfer`` in every model, DC and sine bench (ota1_outside_f), ``tests/test_ota_transfer.py`` and ``tests/test_model.py`` (an ideal loop with a 1 mV offset steps I1 by 2k times 1 mV at each toggle, with the sign of the straight state).
   * - R38
     - No sign-off bench shows that the chopper toggles in the whole circuit.
     - moderate
     - The whole-circuit runs count the clocks in which the chopper state did not follow chop.
     - ``modulator_dc`` at every corner and sample and ``modulator_sine`` (chopper_errors, rows chopper_dc and chopper_sine), ``chopper_toggle`` at every corner (the quads read through a DC offset), the planted fault ``tests/faults/chopper_crossed_enable_input.patch`` caught by chopper_toggle, ``tests/test_record_checks.py`` and ``tests/test_chopper_toggle.py`` (states held, late, inverted or doubled).
   * - R39 to R43
     - int1_settle steps while OTA1's common mode still starts up, the CMFB comment claims a faster convergence than the circuit has, ota1_loop leaves out the quad-side wire loads, sampler2's gate comment takes its best point, and two cell comments quote figures that the benches no longer print.
     - minor
     - Each as stated in the review.
     - ``int1_settle`` (the step after the common mode has settled, I1's common mode at the step printed), ``ota1_loop`` (the common-mode crossover beside its margin, the four quad-side wire loads), the comments of ``cells/cmfb.spice``, ``cells/sampler2.spice``, ``cells/ota1.spice`` and ``cells/chopper.spice`` with the figures of named runs.
   * - R44
     - The transistors leave the level far more often than the model when the chopper runs.
     - moderate
     - The disturbance is found and drawn in the model, or shown to leave the in-band figures unchanged.
     - ``modulator_dc`` prints both counts at every corner and sample. With the loop's own offset the model's step matches the transistors', and the excursions at sample 1 remained (22 against 2 in the run of 92233d3). The cause found at the samples: the flash trip run's comparators were other draws of the kit's mismatch than the circuit's, so the model at a sample had another flash (at sample 1 the circuit's code 9 bin is about 5.6 mV wide against 23.2 mV in the unaligned trip search). With the block runs drawing the circuit's own devices (R59) the model left code 10 in 15 and 12 clocks at samples 1 and 3, against the transistors' 22 and 24 (clean-clone run of f2e3811). At ss_cold and ff_cold (6 and 10 against 4 and 0) the input sits exactly on code 10's level, and the count follows how fast I1 creeps there and on which side of comparator 8's trip point the clock after code 11 lands I2. The model's creep is about 70 uV a clock faster, of which about 30 uV is a kick of the chopper's toggles that the loop filter run, holding the chopper straight, does not see. Moved by that much, the model's worst SNDR changed by at most 0.15 dB and the overload margin by about its own spread over noise seeds (scratch runs, failure notes), so the kick is not drawn. ``modulator_dc`` prints I1's step across the gap and phase 1 and in phase 2 of the code 10 clocks for both, and ``tests/test_model_bench.py`` tests both measures.
   * - R45, R46
     - Two levels keep the dependence on one bin, and a level chosen from a short record needs a rule that the row can see.
     - serious
     - One level, chosen by a check mode on a short record, over at least 200 trip-point draws.
     - ``model`` at every corner and sample (the count refused at every level and the levels chosen), ``tests/test_procedure.py`` (the check on code mixes of known DFT, a refused level followed by a passing one, a device refused at every level, a garbled, truncated or moving record refused), ``tests/test_model_bench.py`` (a refused device fails its row with a figure).
   * - R47
     - The 76 dB budget does not close at ss_hot with a 3 mV comparator, and the built model held more beyond kT/C and the OTA than the budget books.
     - serious
     - The model bench prints each part's in-band power from runs with one part at a time.
     - ``model`` at every corner and sample (the error table, error_*_uv), ``tests/test_model_bench.py`` (a part of known size recovered, doubled and removed). Removing the excess and the comparator's redesign are the next step.
   * - R48
     - The decimator's rates did not add up.
     - serious
     - A third-order CIC by 4 and two half-bands to 500 kS/s.
     - The decimator is not built yet.
   * - R49
     - The data-weighted mode did not say what ptr shows or how the record checks apply.
     - minor
     - ptr shows the plus pointer, and the record checks rebuild both pointers.
     - ``modulator_dwa`` at tt (pointer_dwa and elements_dwa: ptr against the plus pointer, and the p, n and z words against the code at both pointers, each rebuilt from the record's codes with ``model/allocation.py``), ``tests/test_dwa_record.py`` (a wrong pointer, a flipped control, pointers moved by the code, one pointer for both signs, barrel shifting and swapped signs each counted, a garbled record refused), and ``logic`` in both modes with the planted shared-pointer fault.
   * - R50
     - The difference between an element's +1 and -1 charge came from a fit that does not resolve it.
     - serious
     - The loop-filter run ends with level clocks: a group of all eight elements and one of every other element at +1 and then at -1, each with the input that the group gives back, so that I1 hardly moves, each compared with a zero clock of the same input edge. The difference is the part of the two groups' steps that grows with the elements, with the numerical uncertainty of the run (the change between reltol 1e-3 and 1e-4), and the model takes it only beyond three uncertainties. The part that does not grow with the elements is reported apart.
     - The loop_filter block runs of ``model``, ``modulator_dc`` and ``modulator_sine`` at every corner and sample (the difference, its uncertainty and whether the model takes it, in each log), ``tests/test_element_levels.py`` (a known difference recovered, doubled, removed and reversed, a step that does not grow with the elements kept apart, a difference under three uncertainties left out, a short, garbled or non-cancelling table refused).
   * - R51
     - The flash trip search resolved each trip point only to a 5 mV bracket.
     - serious
     - The search brackets every trip point to 0.5 mV. Each level is the median of where the trip point is expected, about the line through the others with their scatter, and each clock's landing is corrected by a fit on its step, the step's sign, the step before and its level.
     - The flash_trip block runs of ``model``, ``modulator_dc`` and ``modulator_sine`` at every corner and sample, ``tests/test_flash_trip.py`` (known trip points recovered within 0.25 mV, a bracket wider than 0.5 mV refused, the landing fit, the shifted retry). The trip points of the outer comparators move with the transient's step control by more than the resolution, as the failure notes record.

Review of the corrected model measurements
------------------------------------------

The corrected measures of the last step were then read again as at a design review, once on the changed plan for a wider flash step and once on how each figure of the error table is obtained, with the model bench's own functions run on the block records of a clean-clone sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R52
     - A 50 mV flash step needs twice the I2 swing, which OTA2 cannot give at 1.08 V, and buys no more than a comparator of half the offset.
     - serious
     - The step stays at 25 mV, and the comparator gets a gain stage ahead of its latch.
     - The flash keeps its 25 mV step (``levels/flash.spice``). The comparator's gain stage is not built yet.
   * - R53
     - Every part of the error table kept a cross term with its run's quantisation error, since it was a difference of two powers.
     - moderate
     - Each run's levels less the ideal loop's response to the run's own quantisation error are taken clock by clock, and a part is the in-band power of its remainder less its reference's.
     - ``model`` at every corner and sample (error_*_uv, no part below zero), ``tests/test_model_bench.py`` (white parts of 18.7, 3 and 0.05 uV read within 1 % of their in-band share, which a subtraction in power fails by +3 %, -24 % and 17 times).
   * - R54
     - The element-level uncertainty that decides whether the model takes the +1/-1 difference was about four times too small, because the level clocks remembered the fitted clocks.
     - serious
     - Four zero clocks follow the fitted clocks, the groups run in both orders (8, 4, 4, 8), and the uncertainty is the spread of the two solutions with the numerical part.
     - The loop_filter block runs of ``model``, ``modulator_dc`` and ``modulator_sine`` at every corner and sample (the difference in both orders, its spread and whether the model takes it, in each log), ``tests/test_element_levels.py`` (a run with two clocks of memory gives +2.000 uV in both orders where the old schedule read +6.0 uV, and a disturbance of one order moves only that order and widens the uncertainty).
   * - R55
     - The model's kT/C left out the top-plate wiring that the noise referral counts.
     - minor
     - kT/C is 4kT (C + Ctw)/Cs^2 a clock with Ctw from the int1_noise run's referral.
     - ``model`` at every corner and sample (kT/C in the table), ``tests/test_model.py`` (kT/C at 0, 30 and 60 fF of wiring, a missing or unusable wiring figure refused, silent parameters without it). The referral's wiring is the noise deck's 30 fF a side, not the extracted 23.5 fF.
   * - R56
     - The DAC2 part of the error table did not follow from DAC2's weights, which the loop-filter fit of I2 set.
     - moderate
     - DAC2's bits are measured in the model's own block run by the method of the dac2_weights bench, and the loop-filter fit takes their proportions and finds only their scale.
     - The dac2_weights block runs of ``model``, ``modulator_dc`` and ``modulator_sine`` at every corner and sample, ``tests/test_dac2_weights.py`` (known capacitances, a bit off binary and a garbled line refused), ``tests/test_loop_filter.py`` (the fit keeps the given proportions and recovers a known scale, offset and interstage gain), ``tests/test_model.py`` (the model's DAC2 follows the measured bits).
   * - R57
     - At the mismatch samples the gain-and-settling part was 40 to 50 times its corner value.
     - moderate
     - The ota_transfer run centred the OTAs' output common mode with the input at zero, where a sample's offset clips the outputs, and swept about the offset off its operating point. It now centres the common mode at the offset, and the reader refuses a sweep whose common mode is off where the output crosses zero.
     - The ota_transfer block runs of ``model``, ``modulator_dc`` and ``modulator_sine`` at every corner and sample, ``tests/test_ota_transfer.py`` (a sweep about a 0.8 mV offset read at its gain, and common modes 25 mV and more off refused). The failure notes give the tables before and after.
   * - R58
     - DAC2's random mismatch was counted nowhere at the corners, and the one row on DAC2 never ran where it has mismatch.
     - serious
     - At a corner the model draws every DAC2 unit, p and n sides on their own, at the kit's capacitor sigma for its area (0.222 % for 20.3 um2) with fixed seeds beside each trip-point draw, and the error table takes the worst draw's DAC2. A row of the project's own, dac2_mismatch, holds each bit's p-plus-n share of the full-scale total within 0.023 % of binary at the four mismatch samples, the share at which one bit's error gives DAC2's part its 20 uV budget line in the ideal loop. dac2_weights and its planted fault stay at the corners.
     - ``model`` at every corner (DAC2 draws beside the trip-point draws, the error table's DAC2 part) and sample (dac2_mismatch_pct on the sample's own DAC2), ``python3 -m model.dac2_sizing`` (the bound), ``tests/test_dac2_mismatch.py`` (a planted MSB error's part against an independent loop's, doubled, removed and reversed, the drawn sigma against the kit's formula, the figure of known records in both orders, missing or garbled records refused).
   * - R59
     - At a mismatch sample only OTA1's offset was the whole circuit's draw, because each block deck placed its kit devices at another place in the kit's mismatch stream.
     - serious
     - Every block deck is generated at run time from the circuit's netlist (``model/blocks/aligned.py``): its instances come in the whole circuit's order, and each circuit device that it does not simulate is replaced in place by a grounded pad whose value takes as many agauss calls as the device's share of the stream. At a sample the drawn parameters of every device of every deck are read back by name and compared exactly with a parse of the whole circuit before any block runs, and the DC bench runs its trip search and compares codes there as at a corner.
     - The read-back check of ``model`` and ``modulator_dc`` at every sample, ``tests/test_aligned.py`` (each kind's share of the stream probed on the installed kit, a short circuit's aligned deck passing and its unaligned or shifted deck failing the check, every modulator block deck against the schematic circuit at seed 1).
   * - R60
     - The +1/-1 element level measure read a static input nonlinearity as an element difference, since the level clocks' inputs are symmetric about 0.05 V and not about zero.
     - moderate
     - A group of two elements (0 and 4) joins each order of the level clocks, the solve separates the parts that grow with the group's weight, stay constant and grow with its square, and the model takes the difference only where it exceeds three uncertainties and the square part lies within three of its own.
     - The loop filter block runs of ``model``, ``modulator_dc`` and ``modulator_sine``, ``tests/test_element_levels.py`` (a cubic input term of HD3 -100 dBc at -3 dBFS reads no difference and its known square part, where the two-size solve reads -0.90 uV, and the model leaves the difference out where the square part stands out).
   * - R61
     - The chop_step bounds of 0.8 to 1.25 passed a model that took the input quad's gate capacitance as Cp (a ratio of 1.140).
     - minor
     - The bounds are 0.95 to 1.05. A model without Cp (0.989) stays inside them, because Cp is about 2 % of the step, within the measure's own 1.4 %. The ratio was later replaced by step_deviation (R71), which a correct model meets on a die of any offset.
     - ``modulator_dc`` at every mismatch sample (chop_step), ``tests/test_model_bench.py`` (the row fails a step doubled, removed or reversed).
   * - R64
     - dac2_weights at the samples would fail a met row and disarm its planted fault, and a 10 uV DAC2 line needs a second integrator four to six times larger.
     - serious
     - dac2_weights and its fault stay at the corners, the new dac2_mismatch row at the samples may stand pending with its figure, and the budget books DAC2 at 20 uV for the present units.
     - ``dac2_weights`` at every corner with its planted MSB fault, ``model`` at every sample (dac2_mismatch_pct, on the pending list where it misses its bound).
   * - R65
     - The cost caps sat below what the plan's own schedule gives: a silent set of 2.5 CPU minutes cannot hold the 2 mV trip search alone (32 to 46 test clocks and its warm-up) before the loop filter run, and the second channel adds two-channel transients of about 38 CPU minutes each.
     - serious
     - Every block run is counted from its clocks times its CPU a clock, a full set is held at 6 and a silent set at 4 CPU minutes, the sign-off run at 330 CPU minutes and 50 minutes of CI on 8 cores, and a later two-channel transient runs at tt only and is counted.
     - The README's cost section (each bench's CPU minutes and Newton iterations and each block run's counted schedule, from the last clean-clone run) and the pending rows signoff-cost and block-run-cost, which hold what is not met.
   * - R66
     - The sample-draw alignment had been checked with measures that cannot see it, and parts of the plan re-deal the draws.
     - serious
     - Each kind's share of the stream was probed again by the drawn delvto of a MOSFET after it, the decks are generated from the netlist with pads, and the check compares every drawn parameter exactly rather than a figure that a trip search repeats only to about 1.6 mV.
     - ``tests/test_aligned.py`` (the probe of the shares on the installed kit) and the read-back check at every sample of ``model`` and ``modulator_dc``.
   * - R67
     - The dac2_mismatch row's figure was the worst of four bits, while its 0.023 % bound was the error on one bit alone that gives DAC2's part its 20 uV line. Errors of -0.0229, +0.0229, -0.0229 and +0.0229 % passed the row with a DAC2 part of 24.0 uV, and bit 0 alone at 0.030 % failed it with 4.85 uV.
     - serious
     - The row, now dac2_part, bounds DAC2's in-band part itself at -3 dBFS: the sample's measured p-plus-n bits on the ideal loop of the sample's own coefficients, taken as the error table takes it, the worse of the two tones, at most 20 uV. ``python3 -m model.dac2_sizing`` no longer sets a bound and prints the part over 150 fixed-seed dies drawn at the kit's unit sigma instead.
     - ``model`` at every sample (dac2_part_uv, 2.55 to 8.87 uV in the clean-clone run of 1efbc95), ``tests/test_dac2_mismatch.py`` (the alternating pattern at 0.0229 % reads 24.0 uV and fails, bit 0 alone at 0.030 % reads 4.85 uV and passes, a planted MSB error's part doubles, vanishes and keeps its size when the error is doubled, removed and reversed, missing or garbled weights refused), ``tests/test_model_bench.py`` (the printed figure is the worse tone's in both tone orders).
   * - R68
     - The three-size level solve gave elements 0 and 4 no weight: its difference was d2 + d6 - (d1 + d3 + d5 + d7)/4, and both orders used the same sets, so their spread was zero in every case.
     - moderate
     - Each order runs every group size over a partition of all eight elements (the group of eight, the fours 0, 1, 6, 7 and 2, 3, 4, 5, and the pairs 0-7, 1-6, 2-5 and 3-4, each mirrored about the half tile), the solve takes the partition sums, so the difference is the elements' mean, and the scatter of the groups joins the uncertainty and is bounded as a residual.
     - The loop filter block runs of ``model``, ``modulator_dc`` and ``modulator_sine`` at every corner and sample (difference, square part, rest and group residual in each log; residuals of 0.15 to 1.68 uV rms against the 7 uV bound in the clean-clone run of 1efbc95), ``tests/test_element_levels.py`` (elements 2 and 6 alone, 0 and 4 alone, even against odd and a linear drift read their mean, the cubic case reads its square part and no difference, a difference doubled, removed and reversed, a disturbed group widening the uncertainty, the residual bound).
   * - R69
     - Where the square part stood out, the model dropped a measured difference and drew neither part, so ss_cold was optimistic.
     - moderate
     - Where the square part stands out, the model draws it as a cubic term of the first integrator's sampled input of the size that the solve gives, and takes the difference at the larger of its cubic and fifth-order readings that stands out, since a fifth-order input term alone leaves -5.12 times its square part in the difference.
     - ``model`` at every corner and sample (the error table's input_cubic and level_difference parts, 29.7 and 26.7 uV at ss_cold in the clean-clone run of 1efbc95, where model_sndr fell from 75.9 to 73.7 dB), ``tests/test_element_levels.py`` (the cubic's sign and size through the parameters, the fifth-order leak, the take rule's cases), ``tests/test_model.py`` (a bent input equals a pre-bent one, its HD3 against the known value, ``simulate_many`` equal to ``simulate`` with different cubics).
   * - R70
     - The trip search read I2 at the last time point before its reading instant while its record interpolated at that instant, with 1 uV of margin between them.
     - moderate
     - The search interpolates I2 at its reading instant in the paused session, between the time points on either side of it, its own readings give the trip points, and the margin goes. The written record, read the same way, must hold the same decisions and the same levels within 0.1 uV.
     - The flash trip block runs of ``model``, ``modulator_dc`` and ``modulator_sine`` at every corner and sample (the record's distance from the readings in each log, at most 0.35 nV in the clean-clone run of 1efbc95), ``tests/test_flash_trip.py`` (a record whose interpolated I2 lies 10 uV from its last time point before every instant brackets every trip point to 0.5 mV, and a record with one decision flipped or I2 1 uV off fails).
   * - R71
     - chop_step's 5 % bound could not judge a die whose OTA1 offset is below about 0.17 mV, so a correct model could fail after a re-deal of the samples.
     - minor
     - The row holds step_deviation, the model's step less the transistors' over the larger of 5 % of the transistors' step and two of its uncertainties (the standard error of the toggle steps about each direction's mean), to -1 to +1.
     - ``modulator_dc`` at every mismatch sample (chop_step, -0.18 to +0.51 in the clean-clone run of 1efbc95), ``tests/test_model_bench.py`` (a correct model at a 0.1 mV offset passes where its ratio fails the old bounds, a step doubled, removed or reversed fails in both offset signs, a model that took the input quad's gate capacitance as Cp fails at the four samples' typed-in steps, the uncertainty of known scatters, a garbled step refused).
   * - R72
     - flash_kickback, on which the kickback dummies were sized, held OTA2 in its phase 1 network with its CMFB frozen and I2 creeping 2 mV a clock, while the loop decides 2.5 ns after phase 2 opens with the CMFB released and the top plates switching.
     - moderate
     - A staircase of 2 mV steps on the trip run's own network (``python3 -m model.blocks.flash_staircase``) read the search's threshold gain at ss_cold and ss_hot, so the flash makes it, through the common mode of I2 against the taps', and the model keeps the trip run's points. flash_kickback is retired, since the trip run holds the kickback in the loop's network.
     - Scratch runs of the staircase at ss_cold and ss_hot on the working tree of 0adb2b6 (failure notes), ``tests/test_flash_staircase.py`` (known staircase records read their trip points and gains, truncated or short records, a staircase that never reaches a trip point and a missing record refused).
   * - R73
     - The offset-storage flash leaves OTA2 without the flash's gates that hold its phase 1 margin.
     - serious
     - integrator2 gets an output capacitor a side (about 0.55 pF at the present OTA2, 1.3 pF with its current doubled), and ota2_loop and the start-up bench take the new flash's switched capacitors and the output capacitor at every corner.
     - ``ota2_loop`` at every corner in the clean-clone run of 967deaa, with integrator2's 0.55 pF output capacitors and, in its phase 2 network, each comparator's switches, input capacitors, input clamps and gain stages at m = 15 (shown within 0.0035 degrees of the whole flash at tt and ff_cold in scratch runs, failure notes): phase margins of 74.9, 75.3, 76.1, 73.7 degrees and gains of 71.7, 66.6, 71.6, 74.9 dB at tt, ss_hot, ss_cold and ff_cold. The start-up bench carries the flash without its latches (R80).
   * - R74
     - Input offset storage around one stage of gain 5 leaves the stage's own offset and overstates the gain that divides the latch's offset, about 2.1 mV in all against 0.6 to 0.8 mV.
     - serious
     - Two stages or output offset storage, a gain at the strobe of at least about 8 at the weakest corner, and a design run over at least 60 fixed-seed samples that prints the gain at the strobe and the sigma split by stage, switches and latch at tt, ss_hot and ss_cold.
     - ``comparator_trip`` at tt over the row's 20 samples in the clean-clone run of 967deaa: 0.301 mV against the 1 mV row, with two stages and output offset storage. The ``comparator_noise`` block run of each full set prints the gain from I2 to the latch inputs at the strobe, 8.27, 8.51, 10.87, 9.79 at tt, ss_hot, ss_cold and ff_cold. The 60-seed design run that split the sigma by stage, switches and latch ran on the branch offset-storage-flash and is not on the main line; there it read 0.355 mV (gain stages 0.127, switches 0.129, latch 0.346 mV), and one stage read 1.11 mV at a gain of 3.1 (failure notes).
   * - R75
     - The flash's own connection to I2 pulls I2 at the trip search's reading instant and at the strobe.
     - serious
     - The latch strobes where under 0.5 % of the pull remains, the search and its record read I2 where it is final, and a trip run prints I2 before the connection and at the strobe at every corner.
     - The flash trip block run of every corner and sample in the clean-clone run of 967deaa reads I2 1 ns before each rise, after the phase 2 fall, and prints the pull left at the strobe, I2 from the phase 1 rise to the crossing of comparator 14's output in the tests that turned it: -21.3, +175.3, +189.1, -35.7 uV in the mean at tt, ss_hot, ss_cold and ff_cold. The threshold_gain rows hold the line through the trip points (R78). I2 before the connection, at the phase 2 rise, is not printed.
   * - R76
     - The budget booked DAC2 at 20 uV while the plan's own fixed draw at ss_hot is 27 uV, so the total was 76.2 dB and not 76.0 dB.
     - moderate
     - The budget books 27 uV and 76.2 dB with 0.2 dB of margin, and OTA2's current doubles only if the doubled integrator's residual at ss_cold is OTA2's speed.
     - Not run yet. DAC2 doubled comes after the offset-storage flash, which is now in the circuit.
   * - R77
     - A gain stage of about 5 at 1.08 V has no tail headroom with diode loads, and with resistor loads its gain falls as 1/T.
     - moderate
     - The design shows the stage's gain and its tail's headroom at 1.08 V at -40 C and 125 C, and budgets the latch's division at the lowest gain.
     - The cell's tails are 8 um by 1 um, as the branch's tail runs chose them (+57 to +73 mV of vds less vdsat at ss_hot and ss_cold there, failure notes); the main line prints no tail's headroom. The ``comparator_noise`` block run prints the gain at the strobe at every corner in the clean-clone run of 967deaa (8.27, 8.51, 10.87, 9.79 at tt, ss_hot, ss_cold and ff_cold), and the model draws the decision noise at each corner's own gain.
   * - R78
     - The flash's connection to I2 at the phase 2d fall left its pull at the strobe, and more of it than the restore alone explains.
     - serious
     - The capacitors follow I2 through all of phase 2 and the gap, leave it on a delayed phase 1 edge after the decision, and hold the taps for the auto-zero in phase 1, break before make; a row of the project's own holds the flash trip run's threshold gain within 0.98 to 1.02.
     - The threshold_gain and threshold_gain_mismatch rows on the flash trip block runs of ``modulator`` in the clean-clone run of 967deaa: 0.9998, 0.9983, 0.9984, 0.9996 at tt, ss_hot, ss_cold and ff_cold and 0.9961, 1.0014, 1.0051, 0.9986 at the four samples, against 0.98 to 1.02.
   * - R79
     - A decision changed 61 ns after the rise.
     - serious
     - comparator_check gets the case, a full-scale step on the clock before and then 0.1 mV of overdrive about the comparator's own trip point, under a row of the project's own at every corner, and the trip search closes a bracket on a decision that changes after its reading instant and says so in its record.
     - The comparator_check row at every corner in the clean-clone run of 967deaa: no decisions failed, 0.1 mV decisions about the comparator's own trip points after full-scale steps from both sides, slowest 4.55, 5.13, 5.30, 4.38 ns at tt, ss_hot, ss_cold and ff_cold; its planted fault (the latch reset tied off) caught. The trip search closes a bracket on a decision that changes after 8 ns and prints it (``tests/test_flash_trip.py``: a late decision read from a record, a bracket closed by one); no such decisions in the run.
   * - R80
     - The flash switches a common-mode load between I2 and the taps in any phase arrangement.
     - serious
     - The start-up row is met with the real flash, or with an equivalent shown to move it by less than a tenth of its margin.
     - The startup row at every corner in the clean-clone run of 967deaa: 13.3, 12.2, 14.3, 17.9 mV at tt, ss_hot, ss_cold and ff_cold, with the flash without its latches, second stages and strobe (``benches/flash_load.spice``), which read 0.02 and 0.08 mV off the whole flash at tt and ff_cold in scratch runs, against a tenth of the margin of 1.17 and 0.74 mV (failure notes).
   * - R81
     - The DC sweep's 12.5 mV grid lands where the loop sits still and misses the data-weighted mode's idle peaks 1 to 2 mV beside a level.
     - minor
     - The sweep adds 1 mV steps within 4 mV of each quantizer level ((n - 7.5) x 0.1 V, where the ideal loop holds one code; at every other point of the 12.5 mV grid it repeats a pattern of 4, 8 or 16 clocks), prints each level's largest in-band figure in both modes, and prints the least margin between the modes for the block runs' own elements and two drawn element sets.
     - ``modulator`` at every corner and sample in the clean-clone run of 967deaa (data-weighted rotation 7.5 to 11.1 dB below barrel shifting at its least with the own elements), ``tests/test_dc_sweep.py`` (the fine grid's inputs, the pattern lengths of the ideal loop, the per-level worst in both orders, a margin of 6 dB read as +6 and -6 dB when the modes are swapped, the drawn sets, garbled grids and figures refused).
   * - R82
     - The signoff-cost row stated the goal in the wrong units and cited a cap without a source.
     - minor
     - The row gives the CPU minutes a second of the reference deck against the goal of about 11, and the cap of 330 CPU minutes and 50 minutes alone.
     - The signoff-cost row of the pending list. The cap in CPU minutes that it stated gave way to the count in MOSFET evaluations (R85).
   * - R83
     - The SNDR rows and DAC2's part were taken at 20.1 and 120 kHz, where no harmonic of the tone lands in the band's top bins. There the first-order shaped DAC2 error and the second-order shaped trip-point errors are least suppressed, so the worst tone of the band read 3.4 dB below the row's two tones at ss_hot.
     - serious
     - Every SNDR row, DAC2's part and the error table take the worst of ten tones: the highest odd bins whose second, third and fifth harmonics lie in the band (62.38, 41.63 and 24.78 kHz) beside 10, 20, 31, 50, 83, 100 and 120 kHz. The chopper-off and 3 mV figures run at the tone that set the row, and the sizing study takes the worst tone.
     - ``modulator`` at every corner and sample in the clean-clone run of 9c57efd, which prints each draw's SNDR at every tone and the tone that set the row: 70.16 dB at ss_hot and ss_cold, both at 41.63 kHz, with the row met by 0.16 dB. ``tests/test_dac2_mismatch.py`` fails if the tone set misses a DAC2 bit error's third harmonic at the band edge (bit 2 0.0239 % high reads 19.9 uV at 20.14 kHz and 32.0 uV at 41.63 kHz on the ideal loop). ``python3 -m model.dac2_sizing`` at df33b75 gives the dies' figures at the worst tone.
   * - R85
     - A cost cap in CPU minutes did not hold across machines of this kind. The fresh clone of 9da2303 took 491 CPU minutes and 84.3 minutes of CI where the same decks had taken 271.9 and 43.2, and the CPU minutes per second of the reference deck moved with the machine too.
     - serious
     - The run is counted in MOSFET evaluations (each ngspice run's MOSFETs times its Newton iterations), which do not follow the machine, and the share of the cores kept busy is printed. The DC and model benches become one bench a condition whose one full set of block runs serves both, so eight silent sets leave, and the modulator configuration is given enough of signoff's cores that the short decks run beside the long benches.
     - ``benches/run_cost.py`` in every ``make test``, with ``tests/test_run_cost.py`` (a netlist of known MOSFETs, garbled and missing figures, the share from the shell's times). In the clean-clone run of 9c57efd the run took 1905.6 million MOSFET evaluations (least counts) against 2270.5 million for a fresh clone of 9da2303 run the same way, 0.839 of it, and kept 95.6 % of the 8 cores busy (246.6 CPU minutes in 32.2 minutes, cost record). With the offset-storage flash, the clean-clone run of 967deaa took at least 2723.2 million, 1.1994 of 9da2303's, a least count against the 1.2 bound, with 88.8 % of the 8 cores busy (cost record).
