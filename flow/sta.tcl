# Timing of the routed block at one Liberty corner

set results $::env(FLOW_RESULTS)
set corner $::env(STA_CORNER)
set lib $::env(STA_LIB)

# Load the routed block with one corner's cells and the extracted wires
read_liberty $lib
read_db $results/6_final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Report the worst paths, then the figures
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "sta: check_setup begin"
check_setup -verbose
puts "sta: check_setup end"
puts "sta: corner $corner setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "sta: corner $corner hold_slack_ns [format %.4f [sta::worst_slack -min]]"

# Check the antenna rule on the final wiring
check_antennas -verbose
puts "sta: corner $corner done"
