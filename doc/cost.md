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

## The offset-storage flash in the clean-clone run of 967deaa

The clean-clone `.ci/run` of 967deaa (8 cores, an empty HOME, the shared folder beside the clone) ends dac1 SIGNOFF PASS and modulator SIGNOFF PASS with the offset-storage flash in the circuit. Its sign-off took at least 2723.2 million MOSFET evaluations, 1.1994 of the at least 2270.5 million of 9da2303, against the bound of 1.2 with the flash in. The count is a least count, because the flash trip searches at tt and tt sample 3 each had a try that stopped before it printed its iterations, so the bound is not shown met and stays on the pending list. The sign-off took 404.5 CPU minutes (401.9 user, 2.6 system) in 56.9 minutes, 88.8 % of the 8 cores kept busy, and the whole `.ci/run` 61.7 minutes at a 15.7 s reference deck, about 118 minutes scaled to a 30 s reference.

The flash added 817.7 million evaluations to the run of 9c57efd, counted bench by bench:

| Bench | 9c57efd, MOSFET evaluations (millions) | 967deaa, MOSFET evaluations (millions) | Added |
|---|---|---|---|
| chopper_toggle | 4.0 | 4.0 | +0.0 |
| comparator_check | 0.0 | 48.7 | +48.7 |
| comparator_trip | 16.2 | 36.6 | +20.4 |
| dac2_weights | 0.2 | 0.2 | +0.0 |
| fault chopper_crossed_enable_input: chopper_toggle | 4.8 | 4.8 | +0.0 |
| fault comparator_latch_reset: comparator_check | 0.0 | 48.2 | +48.2 |
| fault dac2_msb_units: dac2_weights | 0.2 | 0.2 | +0.0 |
| fault ota_cascode_length: ota1_loop | 32.3 | 32.3 | +0.0 |
| int1_noise | 8.8 | 8.8 | +0.0 |
| int1_settle | 142.4 | 156.3 | +13.9 |
| modulator | at least 1335.3 | at least 1893.8 | +558.5 |
| modulator_dwa | 63.2 | 96.6 | +33.4 |
| modulator_sine | 133.6 | 200.2 | +66.6 |
| ota1_loop | 34.9 | 34.9 | +0.0 |
| ota1_offset | 19.6 | 19.6 | +0.0 |
| ota2_loop | 34.1 | 5.7 | -28.4 |
| startup | 75.8 | 132.2 | +56.4 |
| total | 1905.4 | 2723.1 | +817.7 |

Each bench's ngspice runs and Newton iterations in the same run, as `benches/run_cost.py` printed them, int1_settle from the dac1 configuration:

| Bench | ngspice runs | Newton iterations (thousands) | MOSFET evaluations (millions) |
|---|---|---|---|
| int1_settle | 4 | 296.6 | 156.3 |
| chopper_toggle | 4 | 45.1 | 4.0 |
| comparator_check | 4 | 468.7 | 48.7 |
| comparator_trip | 20 | 351.8 | 36.6 |
| dac2_weights | 4 | 2.8 | 0.2 |
| int1_noise | 4 | 49.2 | 8.8 |
| modulator | 69 | at least 2631.8 | at least 1893.8 |
| modulator_dwa | 1 | 86.7 | 96.6 |
| modulator_sine | 6 | 256.4 | 200.2 |
| ota1_loop | 4 | 119.4 | 34.9 |
| ota1_offset | 20 | 179.6 | 19.6 |
| ota2_loop | 4 | 50.5 | 5.7 |
| startup | 4 | 178.6 | 132.2 |
| fault chopper_crossed_enable_input: chopper_toggle | 4 | 54.3 | 4.8 |
| fault comparator_latch_reset: comparator_check | 4 | 463.4 | 48.2 |
| fault dac2_msb_units: dac2_weights | 4 | 2.8 | 0.2 |
| fault ota_cascode_length: ota1_loop | 4 | 110.7 | 32.3 |

The command benches' CPU is each ngspice run's own, in the set table and the per-run table below; the deck benches' CPU is not recorded, since ngspice's analysis time is elapsed time.

Each whole-circuit transient holds 1114 MOSFETs against 853 and took about 1.3 times the Newton iterations, so the eight modulator conditions, the sine record and the data-weighted record carry most of the increase. Against the branch's sixth cut, which took the delayed edges from an RC and inverter chain with breakpoint marks, the handover on a bench phase took the DC transient at tt from 293 to 231 time points a clock and from 138399 to 128542 Newton iterations. The other cuts: OTA2's loop bench carries only the flash's front (113 MOSFETs against 724, 5.7 million against 34.1), the start-up bench the flash without its latches (740 MOSFETs against 1114 with the whole flash), the settling bench a switched equivalent of the input capacitors, the comparator row's search 7 trials a sample on 104 MOSFETs, and the planted comparator fault runs comparator_check at the four corners (48.2 million) rather than the 20-sample trip deck. The latch without its pair-drain resets, 30 MOSFETs fewer in the whole circuit, failed comparator_check (failure notes). At ss_hot the whole-circuit run stopped on its time step 2.1 ns after the phase 1 rise of clock 46 and ran again with a 0.1 ns first step, and its two tries count.

| Set (clean-clone run of 967deaa) | Kind | loop filter clocks x s a clock | flash trip clocks (tests) x s a clock | OTA transfer s | other blocks s | read-back s | block runs CPU min | transistor CPU min | Newton iterations | MOSFET evaluations (millions) |
|---|---|---|---|---|---|---|---|---|---|---|
| modulator ff_cold | full | 93 x 3.09 | 50 (40) x 7.10 | 60 | 15 | 0 | 11.95 | 20.53 | 323809 | 226.0 |
| modulator ss_cold | full | 93 x 3.12 | 60 (50) x 6.63 | 49 | 22 | 0 | 12.65 | 21.83 | 331200 | 240.0 |
| modulator ss_hot | full | 93 x 2.89 | 51 (41) x 6.29 | 40 | 22 | 0 | 10.87 | 26.27 (2 tries) | 337137 | 264.9 |
| modulator tt (a run tried again) | full | 93 x 2.96 | 51 (41) x 13.78 | 47 | 18 | 0 | 17.38 | 20.75 | at least 327955 | at least 238.0 |
| modulator tt_sample_1 | full | 93 x 3.01 | 59 (49) x 6.75 | 50 | 26 | 7 | 12.68 | 20.75 | 322608 | 228.0 |
| modulator tt_sample_2 | full | 93 x 3.00 | 54 (44) x 6.74 | 50 | 25 | 7 | 12.08 | 20.92 | 320589 | 227.4 |
| modulator tt_sample_3 (a run tried again) | full | 93 x 3.04 | 54 (44) x 11.33 | 46 | 26 | 7 | 16.23 | 21.05 | at least 335703 | at least 243.6 |
| modulator tt_sample_4 | full | 93 x 3.04 | 52 (42) x 6.71 | 62 | 28 | 9 | 12.18 | 21.07 | 332834 | 225.8 |
| modulator_sine tt | silent | 46 x 3.09 | 41 (31) x 7.05 | 50 | 2 | 0 | 8.05 | 21.33 | 256368 | 200.2 |

Every ngspice run of the sign-off, as `benches/run_cost.py` printed it at the end of that run:

| bench | condition | run | MOSFETs | Newton iterations | MOSFET evaluations (millions) | CPU s |
|---|---|---|---|---|---|---|
| chopper_toggle | ff_cold | deck | 89 | 11762 | 1.0 |  |
| chopper_toggle | ss_cold | deck | 89 | 11302 | 1.0 |  |
| chopper_toggle | ss_hot | deck | 89 | 10609 | 0.9 |  |
| chopper_toggle | tt | deck | 89 | 11381 | 1.0 |  |
| comparator_check | ff_cold | deck | 104 | 122370 | 12.7 |  |
| comparator_check | ss_cold | deck | 104 | 120929 | 12.6 |  |
| comparator_check | ss_hot | deck | 104 | 108107 | 11.2 |  |
| comparator_check | tt | deck | 104 | 117331 | 12.2 |  |
| comparator_trip | tt_sample_1 | deck | 104 | 17827 | 1.9 |  |
| comparator_trip | tt_sample_10 | deck | 104 | 17707 | 1.8 |  |
| comparator_trip | tt_sample_11 | deck | 104 | 17806 | 1.9 |  |
| comparator_trip | tt_sample_12 | deck | 104 | 17312 | 1.8 |  |
| comparator_trip | tt_sample_13 | deck | 104 | 17410 | 1.8 |  |
| comparator_trip | tt_sample_14 | deck | 104 | 17569 | 1.8 |  |
| comparator_trip | tt_sample_15 | deck | 104 | 17588 | 1.8 |  |
| comparator_trip | tt_sample_16 | deck | 104 | 17968 | 1.9 |  |
| comparator_trip | tt_sample_17 | deck | 104 | 17477 | 1.8 |  |
| comparator_trip | tt_sample_18 | deck | 104 | 17440 | 1.8 |  |
| comparator_trip | tt_sample_19 | deck | 104 | 16936 | 1.8 |  |
| comparator_trip | tt_sample_2 | deck | 104 | 17651 | 1.8 |  |
| comparator_trip | tt_sample_20 | deck | 104 | 17965 | 1.9 |  |
| comparator_trip | tt_sample_3 | deck | 104 | 17476 | 1.8 |  |
| comparator_trip | tt_sample_4 | deck | 104 | 17903 | 1.9 |  |
| comparator_trip | tt_sample_5 | deck | 104 | 17570 | 1.8 |  |
| comparator_trip | tt_sample_6 | deck | 104 | 17749 | 1.8 |  |
| comparator_trip | tt_sample_7 | deck | 104 | 17748 | 1.8 |  |
| comparator_trip | tt_sample_8 | deck | 104 | 17411 | 1.8 |  |
| comparator_trip | tt_sample_9 | deck | 104 | 17264 | 1.8 |  |
| dac2_weights | ff_cold | deck | 88 | 610 | 0.1 |  |
| dac2_weights | ss_cold | deck | 88 | 755 | 0.1 |  |
| dac2_weights | ss_hot | deck | 88 | 750 | 0.1 |  |
| dac2_weights | tt | deck | 88 | 654 | 0.1 |  |
| int1_noise | ff_cold | deck | 180 | 9334 | 1.7 |  |
| int1_noise | ss_cold | deck | 180 | 15355 | 2.8 |  |
| int1_noise | ss_hot | deck | 180 | 13040 | 2.3 |  |
| int1_noise | tt | deck | 180 | 11431 | 2.1 |  |
| modulator | ff_cold | block dac2_weights | 88 | 610 | 0.1 | 1 |
| modulator | ff_cold | block dac1_elements | 106 | 140 | 0.0 | 1 |
| modulator | ff_cold | block comparator_noise | 80 | 1108 | 0.1 | 1 |
| modulator | ff_cold | block int1_noise | 180 | 9216 | 1.7 | 12 |
| modulator | ff_cold | block ota_transfer | 145 | 70035 | 10.2 | 60 |
| modulator | ff_cold | block loop_filter | 519 | 65666 | 34.1 | 287 |
| modulator | ff_cold | block flash_trip | 758 | 48474 | 36.7 | 355 |
| modulator | ff_cold | transistor | 1114 | 128560 | 143.2 | 1232 |
| modulator | ss_cold | block dac1_elements | 106 | 198 | 0.0 | 1 |
| modulator | ss_cold | block dac2_weights | 88 | 755 | 0.1 | 1 |
| modulator | ss_cold | block comparator_noise | 80 | 1108 | 0.1 | 1 |
| modulator | ss_cold | block int1_noise | 180 | 15042 | 2.7 | 19 |
| modulator | ss_cold | block ota_transfer | 145 | 54463 | 7.9 | 49 |
| modulator | ss_cold | block loop_filter | 519 | 67517 | 35.0 | 290 |
| modulator | ss_cold | block flash_trip | 758 | 55783 | 42.3 | 398 |
| modulator | ss_cold | transistor | 1114 | 136334 | 151.9 | 1310 |
| modulator | ss_hot | block dac2_weights | 88 | 750 | 0.1 | 1 |
| modulator | ss_hot | block dac1_elements | 106 | 192 | 0.0 | 1 |
| modulator | ss_hot | block comparator_noise | 80 | 700 | 0.1 | 1 |
| modulator | ss_hot | block int1_noise | 180 | 13721 | 2.5 | 19 |
| modulator | ss_hot | block ota_transfer | 145 | 45220 | 6.6 | 40 |
| modulator | ss_hot | block loop_filter | 519 | 61823 | 32.1 | 269 |
| modulator | ss_hot | transistor | 1114 | 48774 | 54.3 | 512 |
| modulator | ss_hot | block flash_trip | 758 | 43729 | 33.1 | 321 |
| modulator | ss_hot | transistor with a short first step | 1114 | 122228 | 136.2 | 1064 |
| modulator | tt | block dac1_elements | 106 | 190 | 0.0 | 1 |
| modulator | tt | block dac2_weights | 88 | 654 | 0.1 | 1 |
| modulator | tt | block comparator_noise | 80 | 1152 | 0.1 | 1 |
| modulator | tt | block int1_noise | 180 | 11653 | 2.1 | 15 |
| modulator | tt | block ota_transfer | 145 | 53692 | 7.8 | 47 |
| modulator | tt | block loop_filter | 519 | 64137 | 33.3 | 275 |
| modulator | tt | block flash_trip | 758 | at least 0 | at least 0.0 | 246 |
| modulator | tt | block flash_trip with a short first step and shifted levels | 758 | at least 0 | at least 0.0 | 20 |
| modulator | tt | block flash_trip with gear integration | 758 | 67935 | 51.5 | 437 |
| modulator | tt | transistor | 1114 | 128542 | 143.2 | 1245 |
| modulator | tt_sample_1 | block dac2_weights | 88 | 705 | 0.1 | 1 |
| modulator | tt_sample_1 | block dac1_elements | 106 | 188 | 0.0 | 1 |
| modulator | tt_sample_1 | block comparator_noise | 80 | 1148 | 0.1 | 1 |
| modulator | tt_sample_1 | block int1_noise | 180 | 18312 | 3.3 | 23 |
| modulator | tt_sample_1 | block ota_transfer | 145 | 56425 | 8.2 | 50 |
| modulator | tt_sample_1 | block loop_filter | 519 | 64288 | 33.4 | 280 |
| modulator | tt_sample_1 | block flash_trip | 758 | 54142 | 41.0 | 398 |
| modulator | tt_sample_1 | transistor | 1114 | 127400 | 141.9 | 1245 |
| modulator | tt_sample_2 | block dac1_elements | 106 | 186 | 0.0 | 1 |
| modulator | tt_sample_2 | block dac2_weights | 88 | 705 | 0.1 | 1 |
| modulator | tt_sample_2 | block comparator_noise | 80 | 1144 | 0.1 | 1 |
| modulator | tt_sample_2 | block int1_noise | 180 | 17661 | 3.2 | 22 |
| modulator | tt_sample_2 | block ota_transfer | 145 | 56795 | 8.2 | 50 |
| modulator | tt_sample_2 | block loop_filter | 519 | 64194 | 33.3 | 279 |
| modulator | tt_sample_2 | block flash_trip | 758 | 50349 | 38.2 | 364 |
| modulator | tt_sample_2 | transistor | 1114 | 129555 | 144.3 | 1255 |
| modulator | tt_sample_3 | block dac1_elements | 106 | 184 | 0.0 | 1 |
| modulator | tt_sample_3 | block dac2_weights | 88 | 710 | 0.1 | 1 |
| modulator | tt_sample_3 | block comparator_noise | 80 | 1148 | 0.1 | 1 |
| modulator | tt_sample_3 | block int1_noise | 180 | 18011 | 3.2 | 23 |
| modulator | tt_sample_3 | block ota_transfer | 145 | 49371 | 7.2 | 46 |
| modulator | tt_sample_3 | block loop_filter | 519 | 64182 | 33.3 | 283 |
| modulator | tt_sample_3 | block flash_trip | 758 | at least 0 | at least 0.0 | 66 |
| modulator | tt_sample_3 | block flash_trip with a short first step and shifted levels | 758 | at least 0 | at least 0.0 | 47 |
| modulator | tt_sample_3 | block flash_trip with gear integration | 758 | 71275 | 54.0 | 499 |
| modulator | tt_sample_3 | transistor | 1114 | 130822 | 145.7 | 1263 |
| modulator | tt_sample_4 | block dac1_elements | 106 | 186 | 0.0 | 1 |
| modulator | tt_sample_4 | block dac2_weights | 88 | 706 | 0.1 | 1 |
| modulator | tt_sample_4 | block comparator_noise | 80 | 1152 | 0.1 | 1 |
| modulator | tt_sample_4 | block int1_noise | 180 | 19392 | 3.5 | 25 |
| modulator | tt_sample_4 | block ota_transfer | 145 | 71400 | 10.4 | 62 |
| modulator | tt_sample_4 | block loop_filter | 519 | 64947 | 33.7 | 283 |
| modulator | tt_sample_4 | block flash_trip | 758 | 47495 | 36.0 | 349 |
| modulator | tt_sample_4 | transistor | 1114 | 127556 | 142.1 | 1264 |
| modulator_dwa | tt | transistor | 1114 | 86701 | 96.6 | 904 |
| modulator_sine | tt | block dac1_elements | 106 | 190 | 0.0 | 1 |
| modulator_sine | tt | block dac2_weights | 88 | 654 | 0.1 | 1 |
| modulator_sine | tt | block ota_transfer | 145 | 53692 | 7.8 | 50 |
| modulator_sine | tt | block loop_filter | 519 | 31957 | 16.6 | 142 |
| modulator_sine | tt | block flash_trip | 758 | 37870 | 28.7 | 289 |
| modulator_sine | tt | transistor with a short first step | 1114 | 132005 | 147.1 | 1280 |
| ota1_loop | ff_cold | deck | 292 | 32722 | 9.6 |  |
| ota1_loop | ss_cold | deck | 292 | 41233 | 12.0 |  |
| ota1_loop | ss_hot | deck | 292 | 22855 | 6.7 |  |
| ota1_loop | tt | deck | 292 | 22630 | 6.6 |  |
| ota1_offset | tt_sample_1 | deck | 109 | 11299 | 1.2 |  |
| ota1_offset | tt_sample_10 | deck | 109 | 9216 | 1.0 |  |
| ota1_offset | tt_sample_11 | deck | 109 | 8131 | 0.9 |  |
| ota1_offset | tt_sample_12 | deck | 109 | 10767 | 1.2 |  |
| ota1_offset | tt_sample_13 | deck | 109 | 8886 | 1.0 |  |
| ota1_offset | tt_sample_14 | deck | 109 | 7344 | 0.8 |  |
| ota1_offset | tt_sample_15 | deck | 109 | 9930 | 1.1 |  |
| ota1_offset | tt_sample_16 | deck | 109 | 8296 | 0.9 |  |
| ota1_offset | tt_sample_17 | deck | 109 | 9363 | 1.0 |  |
| ota1_offset | tt_sample_18 | deck | 109 | 7439 | 0.8 |  |
| ota1_offset | tt_sample_19 | deck | 109 | 9175 | 1.0 |  |
| ota1_offset | tt_sample_2 | deck | 109 | 9492 | 1.0 |  |
| ota1_offset | tt_sample_20 | deck | 109 | 8676 | 0.9 |  |
| ota1_offset | tt_sample_3 | deck | 109 | 8339 | 0.9 |  |
| ota1_offset | tt_sample_4 | deck | 109 | 7348 | 0.8 |  |
| ota1_offset | tt_sample_5 | deck | 109 | 11080 | 1.2 |  |
| ota1_offset | tt_sample_6 | deck | 109 | 9208 | 1.0 |  |
| ota1_offset | tt_sample_7 | deck | 109 | 7729 | 0.8 |  |
| ota1_offset | tt_sample_8 | deck | 109 | 10640 | 1.2 |  |
| ota1_offset | tt_sample_9 | deck | 109 | 7250 | 0.8 |  |
| ota2_loop | ff_cold | deck | 113 | 14847 | 1.7 |  |
| ota2_loop | ss_cold | deck | 113 | 12410 | 1.4 |  |
| ota2_loop | ss_hot | deck | 113 | 10897 | 1.2 |  |
| ota2_loop | tt | deck | 113 | 12350 | 1.4 |  |
| startup | ff_cold | deck | 740 | 48953 | 36.2 |  |
| startup | ss_cold | deck | 740 | 42320 | 31.3 |  |
| startup | ss_hot | deck | 740 | 41518 | 30.7 |  |
| startup | tt | deck | 740 | 45801 | 33.9 |  |
| fault chopper_crossed_enable_input: chopper_toggle | ff_cold | deck | 89 | 13397 | 1.2 |  |
| fault chopper_crossed_enable_input: chopper_toggle | ss_cold | deck | 89 | 14586 | 1.3 |  |
| fault chopper_crossed_enable_input: chopper_toggle | ss_hot | deck | 89 | 13133 | 1.2 |  |
| fault chopper_crossed_enable_input: chopper_toggle | tt | deck | 89 | 13231 | 1.2 |  |
| fault comparator_latch_reset: comparator_check | ff_cold | deck | 104 | 121442 | 12.6 |  |
| fault comparator_latch_reset: comparator_check | ss_cold | deck | 104 | 119386 | 12.4 |  |
| fault comparator_latch_reset: comparator_check | ss_hot | deck | 104 | 107013 | 11.1 |  |
| fault comparator_latch_reset: comparator_check | tt | deck | 104 | 115578 | 12.0 |  |
| fault dac2_msb_units: dac2_weights | ff_cold | deck | 88 | 610 | 0.1 |  |
| fault dac2_msb_units: dac2_weights | ss_cold | deck | 88 | 755 | 0.1 |  |
| fault dac2_msb_units: dac2_weights | ss_hot | deck | 88 | 750 | 0.1 |  |
| fault dac2_msb_units: dac2_weights | tt | deck | 88 | 641 | 0.1 |  |
| fault ota_cascode_length: ota1_loop | ff_cold | deck | 292 | 26370 | 7.7 |  |
| fault ota_cascode_length: ota1_loop | ss_cold | deck | 292 | 38115 | 11.1 |  |
| fault ota_cascode_length: ota1_loop | ss_hot | deck | 292 | 20626 | 6.0 |  |
| fault ota_cascode_length: ota1_loop | tt | deck | 292 | 25567 | 7.5 |  |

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
