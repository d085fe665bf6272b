# Times map_check_seq with the project's library alone. SPCORNER_SCALE is the corner's delay scale, by
# which the period, delays and slews of the tt 1.2 V script (100 MHz) are multiplied.
read_liberty $::env(SPCORNER_LIB)
read_verilog $::env(MAPPED)
link_design map_check_seq

set scale $::env(SPCORNER_SCALE)
create_clock -name clk -period [expr {10.0 * $scale}] [get_ports clk]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {1.0 * $scale}] -clock clk $inputs
set_output_delay [expr {1.0 * $scale}] -clock clk [all_outputs]
set_input_transition [expr {0.1 * $scale}] [all_inputs]
set_load 0.01 [all_outputs]

# CHECKS
report_checks -path_delay min_max -group_path_count 1000 -endpoint_path_count 1
report_check_types -max_slew -max_capacitance
report_check_types -min_pulse_width -max_count 1000
report_worst_slack -max
report_worst_slack -min

# FANOUT OF THE RESET NET
set_max_fanout 0 [get_ports rst_n]
report_check_types -max_fanout -violators
puts "rst_n loads [llength [get_pins -of_objects [get_nets rst_n]]]"
