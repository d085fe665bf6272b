# Expects liberty, netlist, period, slew, load_q, load_qn, d_activity and d_duty to be set
read_liberty $liberty
read_verilog $netlist
link_design one_flop

# CLOCK AND PORTS
create_clock -name clk -period $period [get_ports CLK]
# An ideal clock takes its slew from here and not from the port, and would otherwise be 0
set_clock_transition $slew [get_clocks clk]
set_input_transition $slew [get_ports {D RESET_B}]
set_load $load_q [get_ports Q]
set_load $load_qn [get_ports Q_N]

# STIMULUS
# Activity counts transitions per clock period, so 0.5 moves D every second cycle
set_power_activity -input_ports D -activity $d_activity -duty $d_duty
set_power_activity -input_ports RESET_B -activity 0 -duty 1

report_power -digits 6
