# Cost of the sign-off run

The sign-off run is counted in MOSFET evaluations: each ngspice run's kit MOSFETs, counted in the netlist that it simulated with every subcircuit expanded, times its Newton iterations, summed over every run of both configurations and of the planted faults. Unlike CPU minutes, the count does not follow the machine's speed. `make test` prints it at its end (`python3 benches/run_cost.py`), with the run's CPU over its wall time on the machine's cores.

The figures below come from the clean-clone `.ci/run` of 9c57efd (8 cores, an empty HOME, the shared folder beside the clone), which ends dac1 SIGNOFF PASS and modulator SIGNOFF OPEN. The comparison is a fresh clone of 9da2303 on the same machine, whose two signoff runs were started side by side as its `make test` started them and read with the run_cost.py of 9c57efd. Every bench of that run took the same Newton iterations as in the clean-clone runs of 0d4abe7 and 7b39000, which ran the same decks.

| Run | MOSFET evaluations (millions) | Sign-off CPU (minutes) | Sign-off wall (minutes) | Cores kept busy | CI (minutes) | Reference deck (s) |
|---|---|---|---|---|---|---|
| 9da2303, fresh clone on this machine | at least 2270.5 | not recorded | 44.9 | not recorded | | 14.9 |
| 9da2303, clean clone on a slower machine (design review R85) | | 491 for the whole `.ci/run` | | 73 % | 84.3 | 29.0 |
| 0d4abe7, clean clone, the same decks as 9da2303 | | 271.9 for the whole `.ci/run` | | | 43.2 | 12.5 |
| 9c57efd, clean clone | at least 1905.6 (0.839 of 9da2303) | 246.6 (244.6 user, 2.1 system) | 32.2 | 95.6 % | 35.4 | 12.8 |

Scaled to a 30 s reference deck, the CI of 9c57efd would take about 83 minutes. The counts are least counts, since a flash trip try that stopped before its end printed no iterations.

| Bench (MOSFETs of its netlist) | ngspice runs | 9da2303, MOSFET evaluations (millions) | 9c57efd, MOSFET evaluations (millions) | 9c57efd, Newton iterations (thousands) |
|---|---|---|---|---|
| modulator_dc (transistor run 853, block runs 88 to 519) | 52 | at least 1089.6 | | |
| model (block runs 88 to 519) | 51 | at least 610.6 | | |
| modulator (transistor run 853, block runs 88 to 519) | 60 | | at least 1335.3 | at least 2463.0 |
| modulator_sine (853, and a silent set) | 6 | 133.6 | 133.6 | 226.4 |
| modulator_dwa (853) | 1 | 63.2 | 63.2 | 74.1 |
| int1_settle, dac1 configuration (519) | 4 | 142.4 | 142.4 | 274.5 |
| startup | 4 | 75.8 | 75.8 | 146.0 |
| ota1_loop (292) | 4 | 34.9 | 34.9 | 119.4 |
| ota2_loop | 4 | 34.1 | 34.1 | 47.1 |
| ota1_offset, 20 samples | 20 | 19.6 | 19.6 | 179.6 |
| comparator_trip, 20 samples | 20 | 16.2 | 16.2 | 705.6 |
| int1_noise | 4 | 8.8 | 8.8 | 49.2 |
| chopper_toggle (89) | 4 | 4.0 | 4.0 | 45.1 |
| dac2_weights (88) | 4 | 0.2 | 0.2 | 2.8 |
| planted faults: ota_cascode_length on ota1_loop, chopper_crossed_enable_input on chopper_toggle, dac2_msb_units on dac2_weights | 12 | 37.3 | 37.3 | 167.8 |
| total | | at least 2270.5 | at least 1905.6 | |

The command benches' CPU is each ngspice run's own, as the bench read it from the run's resources (the set table below), and the whole sign-off's is the shell's. The deck benches' CPU is not given: signoff keeps its deck runs' resources to itself, and ngspice's 'Total analysis time' is the run's elapsed time under the run's load (1716.8 s for the tt transistor run, against the 685 s of CPU that its bench read). Their Newton iterations and MOSFET evaluations are given instead.

The merged bench runs one full set of block runs a condition where the DC and model benches ran a silent and a full set, so the eight silent sets leave: 365.3 million evaluations of 9da2303's run (their loop filter runs 16.6 and flash trip searches 14.2 million at tt). Every transistor run, every full set and every other bench took the same iterations as before. The whole-circuit transients took 165.5 to 196.9 time points a clock (190.2 in the data-weighted record, 192.8 in the sine record), and the transistor run at ss_hot reached its last clock on its second try with a 0.1 ns first step, as before.

The model's own Python CPU is printed by each modulator bench with the block runs' parsing and fits: 1.51 to 1.60 minutes at the corners and 0.79 to 0.82 at the samples in this run, under its load. On the block records of the fresh clone of 9da2303, eight scratch runs side by side of its model bench's model part and of the modulator bench's, each without its block runs, took 70.8 to 72.8 s and 85.0 to 91.5 s at the corners and 36.4 to 37.9 s and 47.0 to 48.6 s at the samples: the tone set adds 9 to 19 s a condition, within the minute that it may add.

The modulator configuration runs with `-j` three times the machine's cores. signoff holds one of its cores for a command bench, but the modulator bench runs its transistor run and up to four block runs at once, and signoff starts the benches in the order in which the rows name them, so the decks and the data-weighted record, whose rows come after those of the loop benches, waited for the modulator benches. In the clean-clone run of e95b4ea, on two cores more than the machine's, they did: the data-weighted record started 26 minutes after signoff and ran alone for its last 8 minutes, and the sign-off took 34.3 minutes; its CPU was not read, since the shell's times were read through a pipe. With three times the cores the run of 9c57efd kept 95.6 % of the cores busy and took 32.2 minutes.

| Set (clean-clone run of 9c57efd) | Kind | Loop filter, clocks x CPU s a clock | Flash trip search, clocks (tests) x CPU s a clock | OTA transfer (CPU s) | DAC1, DAC2 and noise runs (CPU s) | Read-back (CPU s) | Block runs (CPU minutes) | Transistor run (CPU minutes) | Newton iterations | MOSFET evaluations (millions) |
|---|---|---|---|---|---|---|---|---|---|---|
| modulator ff_cold | full | 93 x 2.65 | 61 (53) x 2.79 | 47 | 12 | 0 | 7.92 | 12.37 | 300424 | 162.7 |
| modulator ss_cold (a run tried again) | full | 93 x 2.72 | 90 (82) x 2.98 | 37 | 16 | 0 | 9.57 | 11.77 | at least 305110 | at least 166.0 |
| modulator ss_hot | full | 93 x 2.41 | 92 (84) x 2.63 | 31 | 15 | 0 | 8.53 | 10.73 (2 tries) | 273412 | 149.8 |
| modulator tt | full | 93 x 2.58 | 62 (54) x 2.81 | 36 | 13 | 0 | 7.72 | 11.42 | 275044 | 151.2 |
| modulator tt sample 1 (a run tried again) | full | 93 x 2.67 | 124 (116) x 2.61 | 38 | 19 | 5 | 10.57 | 12.63 | 339414 | 184.9 |
| modulator tt sample 2 | full | 93 x 2.58 | 104 (96) x 2.66 | 39 | 19 | 5 | 9.67 | 11.98 | 317375 | 171.4 |
| modulator tt sample 3 | full | 93 x 2.61 | 98 (90) x 2.67 | 33 | 20 | 5 | 9.38 | 12.20 | 308496 | 170.2 |
| modulator tt sample 4 (a run tried again) | full | 93 x 2.66 | 117 (109) x 2.64 | 49 | 20 | 5 | 10.50 | 12.27 | at least 343733 | at least 179.2 |
| modulator_sine tt | silent | 46 x 2.41 | 41 (33) x 2.59 | 36 | 2 | 0 | 4.25 | 12.40 | 226379 | 133.6 |

A set's iterations and evaluations include its bench's transistor run. On three times the cores the loop filter runs took 2.41 to 2.72 CPU s a clock and the trip searches 2.61 to 2.98, against 2.10 to 2.49 and 1.84 to 2.22 in the model benches of the run of 7b39000, under the heavier load of more runs at once.

## The clean-clone run of 7b39000

This is the record of the run of 7b39000, before the DC and model benches were merged and the run was counted in MOSFET evaluations. Its figures are CPU minutes and Newton iterations.

The clean-clone `.ci/run` of 7b39000 (8 cores, an empty HOME, the shared folder beside the clone) took 303.5 CPU minutes (300.9 user and 2.5 system minutes of the whole `.ci/run`) and 47.3 minutes of wall time, with the speed reference deck (`make speed-reference`) at 17.2 s of CPU before the tests, so 17.6 CPU minutes for each second of the reference deck. It ended with dac1 SIGNOFF PASS, modulator SIGNOFF OPEN with 42 of 43 spec items passed and element_test_refused open on the pending list, faults 6 of 6, and 706 tests passed. Against the clean-clone run of 6195e5b (302.6 CPU minutes, 46.9 minutes, reference deck 11.5 s, 26.3 CPU minutes a second of it) the change runs each of the nine silent block sets' loop filter run on 46 clocks in place of 93, so its 47 level clocks and their Newton iterations go: the DC bench's loop filter run at tt took 31951 Newton iterations against 64208, and the silent sets' loop filter runs took 2.80 to 3.41 s of CPU a clock over 46 clocks (129 to 157 s a run, 21.6 CPU minutes over the nine) against 2.52 to 2.74 s over 93 (234 to 255 s, 36.7 CPU minutes) in that run, 15.1 CPU minutes less as sampled and about 22 at this run's cost a clock. Every transistor run and every other block run took the same Newton iterations as in that run. The reference deck read 1.50 times its time in the run of 6195e5b, so by the reference the run took about 0.67 of that run's CPU, and on the same machine an hour before the run of 6195e5b the run of 0ec2107 took 228.7 CPU minutes for the same work with the reference at 11.1 s, so the machine's speed moves the run by more than the reference deck shows. The clean-clone run of 0d4abe7, which renames one variable of the loop filter's source generator and writes byte-identical sources, printed the same figures in every bench and took 271.9 CPU minutes (269.5 user, 2.4 system) and 43.2 minutes with the reference deck at 12.5 s (21.8 CPU minutes a second of it). The run of 7b39000 is under the cap of 330 CPU minutes and 50 minutes, by 26.5 CPU minutes and 2.7 minutes, and over the goal of about 11 CPU minutes a second of the reference deck and 30 minutes.

signoff starts the benches in the order in which the rows first name them, the locked limits file's rows first, as the folders' times in this run show: the eight DC benches and the four int1_settle runs at once, the sine bench when the first DC bench ended (21.3 minutes after signoff started), then the loop benches, start-up, int1_noise, the model benches and the data-weighted record (21.9 to 33.8 minutes) and the rest. The faults run after every spec item, so the last model benches (tt samples 3 and 4, 33.1 to 41.7 minutes) and the faults ran last on one to five cores, and signoff ended 44.3 minutes after it started.

The first table gives the CPU minutes of each bench in that run, sampled every second from its processes by the SIGNOFF_DIR or the working folder of each (up to twelve share the eight cores at the start, and the block runs add their own processes beside them; runs shorter than the sampling step are missed, and the sampled total reads 300.8 minutes), and its Newton iterations, summed over its ngspice runs from what each run printed (`python3 benches/run_cost.py build/signoff/modulator build/signoff/dac1`), which do not depend on the machine's speed. A flash trip search that stopped prints no iterations for its stopped try, so those counts are least counts. The sampler is a scratch script outside the project.

| Bench | tt | ss_hot | ss_cold | ff_cold | Samples at tt | Total |
|---|---|---|---|---|---|---|
| modulator_dc, transistors with their block runs, CPU minutes | 17.8 | 16.9 (a second transistor run with a short first step) | 19.2 | 19.1 | 22.2, 20.5, 20.1, 21.3 | 156.9 |
| modulator_dc, Newton iterations (thousands) | 216 | 198 | at least 231 | 243 | 267, 249, 234, at least 262 | at least 1902 |
| modulator_sine, transistors and its block runs, CPU minutes | 16.6 | | | | | 16.6 |
| modulator_sine, Newton iterations (thousands) | 226 | | | | | 226 |
| modulator_dwa, transistors, CPU minutes | 7.1 | | | | | 7.1 |
| modulator_dwa, Newton iterations (thousands) | 74 | | | | | 74 |
| model, block runs and model, CPU minutes | 8.0 | 8.5 | 9.4 (the trip search a second time) | 8.1 | 9.6, 8.3, 7.9, 8.8 | 68.5 |
| model, Newton iterations (thousands) | 174 | 180 | at least 201 | 189 | 225, 210, 199, at least 236 | at least 1613 |
| int1_settle (dac1), CPU minutes | 5.7 | 4.9 | 5.5 | 6.0 | | 22.1 |
| startup, CPU minutes | 2.4 | 2.1 | 2.2 | 2.6 | | 9.3 |
| ota1_loop and ota2_loop, CPU minutes | 2.1 | 1.5 | 2.4 | 2.2 | | 8.1 |
| comparator_trip and ota1_offset (20 samples each), int1_noise, chopper_toggle, dac2_weights, logic, flow, CPU minutes | | | | | | 5.7 |
| faults (the OTA cascode fault among them), CPU minutes | | | | | | 2.9 |
| speed reference, pytest, DRC, LVS, extraction, signoff itself, CPU minutes | | | | | | 3.6 |

The deck benches' Newton iterations over their runs were: int1_settle 274456 (4 runs), comparator_trip 705593 (20), ota1_offset 179608 (20), startup 145994 (4), ota1_loop 119440 (4), int1_noise 49160 (4), ota2_loop 47119 (4), chopper_toggle 45054 (4) and dac2_weights 2769 (4), each as in the run of 6195e5b.

Each model, DC and sine bench runs its own set of block runs. A full set is the model bench's (trip points to 0.5 mV, the noise estimate); a silent set is the DC and sine benches' (trip points to 2 mV, no noise estimate). The counted schedule gives each set's clocks and the CPU a clock that they took in the same run, as `benches/run_cost.py` reads them from the bench logs: the loop filter run's 93 clocks in a full set (22 fitted, 4 zero and 67 level clocks) and 46 in a silent set (22 fitted and 24 zero clocks), and the flash trip search's 8 warm-up clocks and its test clocks. Where a run stopped and ran again, its CPU holds every try and its clocks the last try's. The DC and sine benches run their block runs beside their transistor run, so two ngspice runs of one bench share the machine with the others.

| Set | Kind | Loop filter, clocks x CPU s a clock | Flash trip search, clocks (tests) x CPU s a clock | OTA transfer (CPU s) | DAC1, DAC2 and noise runs (CPU s) | Read-back (CPU s) | Block runs (CPU minutes) | Transistor run (CPU minutes) |
|---|---|---|---|---|---|---|---|---|
| model ff_cold | full | 93 x 2.30 | 61 (53) x 2.21 | 48 | 12 | 0 | 6.82 |  |
| model ss_cold (a run tried again) | full | 93 x 2.49 | 90 (82) x 2.22 | 40 | 18 | 0 | 8.17 |  |
| model ss_hot | full | 93 x 2.25 | 92 (84) x 1.97 | 37 | 17 | 0 | 7.40 |  |
| model tt | full | 93 x 2.38 | 62 (54) x 2.08 | 40 | 16 | 0 | 6.77 |  |
| model tt sample 1 (a run tried again) | full | 93 x 2.27 | 124 (116) x 2.09 | 44 | 19 | 5 | 8.97 |  |
| model tt sample 2 | full | 93 x 2.10 | 104 (96) x 2.06 | 38 | 18 | 5 | 7.83 |  |
| model tt sample 3 | full | 93 x 2.20 | 98 (90) x 1.84 | 35 | 20 | 5 | 7.42 |  |
| model tt sample 4 (a run tried again) | full | 93 x 2.11 | 117 (109) x 1.97 | 49 | 19 | 6 | 8.35 |  |
| modulator_dc ff_cold | silent | 46 x 3.22 | 40 (32) x 3.35 | 60 | 2 | 0 | 5.73 | 13.33 |
| modulator_dc ss_cold (a run tried again) | silent | 46 x 3.28 | 55 (47) x 3.53 | 46 | 2 | 0 | 6.55 | 12.63 |
| modulator_dc ss_hot | silent | 46 x 2.89 | 46 (38) x 2.83 | 39 | 2 | 0 | 5.07 | 11.87, two tries |
| modulator_dc tt | silent | 46 x 3.13 | 41 (33) x 3.20 | 47 | 2 | 0 | 5.40 | 12.35 |
| modulator_dc tt sample 1 (a run tried again) | silent | 46 x 3.41 | 91 (83) x 3.03 | 49 | 2 | 9 | 8.22 | 13.98 |
| modulator_dc tt sample 2 | silent | 46 x 3.09 | 78 (70) x 2.96 | 49 | 2 | 8 | 7.20 | 13.30 |
| modulator_dc tt sample 3 | silent | 46 x 3.13 | 63 (55) x 3.11 | 41 | 2 | 9 | 6.53 | 13.62 |
| modulator_dc tt sample 4 (a run tried again) | silent | 46 x 3.17 | 73 (65) x 3.22 | 65 | 2 | 7 | 7.58 | 13.73 |
| modulator_sine tt | silent | 46 x 2.80 | 41 (33) x 2.68 | 39 | 2 | 0 | 4.67 | 11.98 |

A full set is to take at most 6 CPU minutes and a silent set at most 4. In this run the full sets took 6.77 to 8.97 minutes and the silent sets 4.67 to 8.22, over at all seventeen, so the pending list keeps block-run-cost; in the run of 6195e5b the same full sets took 7.37 to 9.35 minutes and the silent sets, with 93 loop filter clocks, 6.15 to 8.83, and in the run of 0ec2107 5.40 to 7.22 and 4.75 to 6.68. On an idle machine, one bench at a time on the working tree of 031ecad, the model bench's set at tt took 4.53 minutes (loop filter 61 x 1.89 s, trip search 64 x 1.64 s) and the DC bench's at tt 4.08 (loop filter 61 x 2.15 s beside its transistor run, trip search 41 x 1.76 s), so under the load of the whole run a clock cost up to about 2 times as much, and the samples' trip points, which scatter about their line by the comparators' own offsets, took 90 to 116 test clocks in the model bench and 55 to 83 in the DC bench in this run, against 54 and 33 at tt. The trip search brackets each trip point by its decisions alone, since the latch's analog lead did not follow the overdrive (failure notes).

The whole-circuit transients run at `xtrtol = 7` with the d_cosim delay at 10 ns, longer than the 5 ns largest step, which took 165 to 197 time points a clock in this run (190 in the data-weighted record). A DC run that stops on "timestep too small" at that setting is run again by the bench command with a first step of 0.1 ns, and then at trtol 1, and the record of the run that reaches its last clock stands: the DC run at ss_hot stopped and finished on the second try. Every record check was 0 in every run. A block run that stops on a time step is run again with a first step of 0.01 ns and then with gear integration, and the flash trip run's second try also moves every level 0.1 mV. In this run, as in those of f2e3811, 1edacfc, b6d7faf and fb4a360, the model bench's flash trip search stopped at ss_cold and the model and DC benches' at tt sample 4, and the loop filter run of both at tt sample 1; the DC bench's flash trip search at ss_cold stopped as well, and each ran to its end on its second try (failure notes). The time follows the devices and the clock edges, and dac1_drive's gates cannot go into the synthesised logic, since they open DAC1's switches on phase 2 delayed and the logic reaches the transient through d_cosim 10 ns after its inputs change. The failure notes give the split and the settings tried.
