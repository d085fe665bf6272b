# Delay and slew of one cell's arcs as OpenSTA interpolates them from the library, at listed points.
# The caller sets SPCORNER_LIB, SPCORNER_NETLIST, SPCORNER_TOP and SPCORNER_POINTS, a file with one
# point a line: name, related pin, output pin, input slew in ns and load in pF.

read_liberty $env(SPCORNER_LIB)
read_verilog $env(SPCORNER_NETLIST)
link_design $env(SPCORNER_TOP)

set outputs [get_ports -filter "direction==output"]
set points [open $env(SPCORNER_POINTS)]
while {[gets $points line] >= 0} {
  if {[llength $line] != 5} {
    puts "SPCORNER UNREAD $line"
    continue
  }
  lassign $line name related pin slew load

  # every output carries the load, as in the characterisation decks
  foreach port $outputs {
    set_load $load [get_nets [get_name $port]]
  }
  set_input_transition $slew [get_ports $related]
  puts "SPCORNER POINT $name"
  report_dcalc -from [get_pins dut/$related] -to [get_pins dut/$pin] -digits 6
  puts "SPCORNER END $name"
}
close $points
