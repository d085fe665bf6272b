# One timing check of one cell at the given slews, as OpenSTA interpolates it from the library.
# The caller sets SPCORNER_LIB, SPCORNER_NETLIST, SPCORNER_TOP, SPCORNER_CHECK (setup, hold,
# recovery, removal or pulse), SPCORNER_PIN, SPCORNER_RELATED, SPCORNER_EDGE (rise or fall) and
# the slews SPCORNER_CONSTRAINED_SLEW and SPCORNER_RELATED_SLEW in ns, and SPCORNER_SCALE, the corner's
# delay scale, by which every period and waveform here is multiplied.

read_liberty $env(SPCORNER_LIB)
read_verilog $env(SPCORNER_NETLIST)
link_design $env(SPCORNER_TOP)

set check $env(SPCORNER_CHECK)
# a period of 100 ns at a delay scale of 1, and the same share of it at any corner
set period [expr {100.0 * $env(SPCORNER_SCALE)}]
set pin $env(SPCORNER_PIN)
set edge $env(SPCORNER_EDGE)

# An ideal clock's edges have the slew of set_clock_transition at a setup or hold check, and
# the pin's own slew at a pulse-width check, so both are set.

# PULSE WIDTH
# the pulse under test is made the narrow one, so that it has the least slack
if {$check == "pulse"} {
  # OpenSTA checks a pulse width only where the clock ends, and a clock gate passes CLK on to GCLK,
  # so the arcs from the pulsed pin to the outputs are disabled
  foreach out [get_pins -of_objects [get_cells dut] -filter "direction==output"] {
    set_disable_timing -from $pin -to [get_property $out lib_pin_name] [get_cells dut]
  }
  if {$edge == "rise"} {
    create_clock -name pulse -period $period -waveform [list 0 [expr {0.1 * $period}]] [get_ports $pin]
  } else {
    create_clock -name pulse -period $period -waveform [list 0 [expr {0.9 * $period}]] [get_ports $pin]
  }
  set_clock_transition $env(SPCORNER_CONSTRAINED_SLEW) [get_clocks pulse]
  set_input_transition $env(SPCORNER_CONSTRAINED_SLEW) [get_ports $pin]
  puts "SPCORNER POINT $check $pin $edge"
  report_check_types -min_pulse_width -verbose -digits 6
  exit
}

# SETUP, HOLD, RECOVERY AND REMOVAL
# A latch's setup is reported with its time borrowing, against the closing edge.
set related $env(SPCORNER_RELATED)
create_clock -name related -period $period [get_ports $related]
set_clock_transition $env(SPCORNER_RELATED_SLEW) [get_clocks related]
set_input_transition $env(SPCORNER_RELATED_SLEW) [get_ports $related]
set_input_transition $env(SPCORNER_CONSTRAINED_SLEW) [get_ports $pin]
set_input_delay 0 -clock related [get_ports $pin]
set delay_type [expr {$check == "setup" || $check == "recovery" ? "max" : "min"}]
puts "SPCORNER POINT $check $pin $edge"
report_checks -path_delay $delay_type -${edge}_to [get_pins dut/$pin] -digits 6
