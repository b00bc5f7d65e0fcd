# Allocation logic constraints

current_design allocation

# Phase 1 clock at 8 MHz
set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The SR latch behind each therm bit and the tester buffers are taken as a
# minimum cell. Each output carries the 20 fF control route of dac1_drive and
# its two 1 um gates.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# Thermometer code from the SR latches
# The comparators decide 0 to 8 ns after the phase 1 rise, and the latches hold
# the old decision until then, so therm can change from the rise on.
set therm_ports [get_ports {therm[*]}]
set_input_delay -clock clk -max 8.0 $therm_ports
set_input_delay -clock clk -min 0.0 $therm_ports

# DAC controls, code and pointer
# Every output must settle before phase 1 falls at 60 ns, which leaves the
# 2.5 ns gap before phase 2d for the gating of dac1_drive.
set_output_delay -clock clk -max [expr {$clk_period - 60.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Chopper state
# I1 steps at every toggle and must settle again before Ca2 samples it at the
# phase 1 fall, so chop is held to 15 ns after the rise. This replaces the
# maximum delay above for chop alone and keeps its minimum.
set_output_delay -clock clk -max [expr {$clk_period - 15.0}] [get_ports chop]

# Asynchronous tester pins
# freeze, chop_en, dwa_en, ptr_set and rst_n are not related to the phase 1
# clock. Each is given a zero input delay only so that its path to the first
# synchroniser stage is timed, and the 5 ns bound below takes the place of the
# period. The bound keeps the skew between the ptr_set bits small against the
# period, and the paths have no hold or removal check.
set tester_ports [get_ports {freeze chop_en dwa_en ptr_set[*] rst_n}]
set_input_delay -clock clk 0.0 $tester_ports
set_max_delay 5.0 -ignore_clock_latency -from $tester_ports
set_false_path -hold -from $tester_ports
