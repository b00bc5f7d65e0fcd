# Routed allocation logic at one corner

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

puts "corner $::env(TIMING_CORNER)"
check_setup -verbose

report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_checks -path_delay max -from [get_ports {freeze chop_en dwa_en ptr_set[*] rst_n}] -digits 3

# Pointer adders
# In data-weighted rotation both pointers add the element counts of the
# thermometer code, so the paths from therm to each pointer register are
# reported on their own, max and min.
set therm_ports [get_ports {therm[*]}]
puts "pointer adders"
foreach register {ptr ptr_minus} {
    foreach delay {max min} {
        report_checks -path_delay $delay -from $therm_ports -to [get_cells "${register}\[*\]*"] -digits 3
    }
}
puts "pointer adders end"

puts "chop output"
report_checks -path_delay max -to [get_ports chop] -digits 3

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
