read_liberty $::env(KIT_LOGIC_LIB)
read_liberty $::env(SPCORNER_LIB)
read_verilog $::env(MAPPED)
link_design map_check

# 100 MHZ
create_clock -name clk -period 10 [get_ports clk]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 1 -clock clk $inputs
set_output_delay 1 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# CHECKS
report_checks -path_delay min_max -group_path_count 1000 -endpoint_path_count 1
report_check_types -max_slew -max_capacitance
# Every pin, so that the pins of our own cells can be told from a cell taken from the kit's Liberty
report_check_types -min_pulse_width -max_count 1000
report_worst_slack -max
report_worst_slack -min

# FANOUT OF THE RESET NET
# A limit of 0 lists the port with every fanout unit OpenSTA counts; a port left out counts none.
set_max_fanout 0 [get_ports rst_n]
report_check_types -max_fanout -violators
puts "rst_n loads [llength [get_pins -of_objects [get_nets rst_n]]]"
