# Test description in the layout of cells/<cell>.toml, with made-up structure for the tests.
name = "sg13g2_slgcp_1"
kind = "clock_gate"
footprint = "slgcp"
ports = ["GATE", "SCE", "CLK", "GCLK", "VDD", "VSS"]
dont_use = true
dont_touch = true
clock_gating_integrated_cell = "latch_posedge_precontrol"

[[pg_pin]]
name = "VDD"
pg_type = "primary_power"
[[pg_pin]]
name = "VSS"
pg_type = "primary_ground"

[[pin]]
name = "int_GATE"
direction = "internal"
internal_node = "int_GATE"
[[pin]]
name = "GCLK"
direction = "output"
clock_gate_out_pin = true
state_function = "CLK * int_GATE"
[[pin]]
name = "CLK"
direction = "input"
clock = true
clock_gate_clock_pin = true
[[pin]]
name = "GATE"
direction = "input"
clock_gate_enable_pin = true
[[pin]]
name = "SCE"
direction = "input"
clock_gate_test_pin = true

[statetable]
input_nodes = ["CLK", "GATE", "SCE"]
internal_nodes = ["int_GATE"]
table = [
  "L L L : - : L",
  "L L H : - : H",
  "L H L : - : H",
  "L H H : - : H",
  "H - - : - : N",
]

[[arc]]
pin = "GCLK"
related_pin = "CLK"
timing_sense = "positive_unate"
tables = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
[[arc]]
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
tables = ["rise_constraint", "fall_constraint"]
[[arc]]
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
tables = ["rise_constraint", "fall_constraint"]
[[arc]]
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
tables = ["rise_constraint", "fall_constraint"]
[[arc]]
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
tables = ["rise_constraint", "fall_constraint"]
[[arc]]
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
tables = ["rise_constraint", "fall_constraint"]
