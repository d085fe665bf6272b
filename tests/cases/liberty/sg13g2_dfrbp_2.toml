# Test description in the layout of cells/<cell>.toml, with made-up structure for the tests.
name = "sg13g2_dfrbp_2"
kind = "flip_flop"
footprint = "dfrbp"
ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
dont_use = false
dont_touch = false

[[pg_pin]]
name = "VDD"
pg_type = "primary_power"
[[pg_pin]]
name = "VSS"
pg_type = "primary_ground"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"
[[pin]]
name = "Q_N"
direction = "output"
function = "IQN"
[[pin]]
name = "CLK"
direction = "input"
clock = true
[[pin]]
name = "D"
direction = "input"
nextstate_type = "data"
[[pin]]
name = "RESET_B"
direction = "input"

[ff]
variables = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
tables = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
[[arc]]
pin = "Q"
related_pin = "RESET_B"
timing_type = "clear"
timing_sense = "positive_unate"
tables = ["cell_fall", "fall_transition"]
[[arc]]
pin = "Q_N"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
tables = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
[[arc]]
pin = "Q_N"
related_pin = "RESET_B"
timing_type = "preset"
timing_sense = "negative_unate"
tables = ["cell_rise", "rise_transition"]
[[arc]]
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
tables = ["rise_constraint", "fall_constraint"]
[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
tables = ["rise_constraint", "fall_constraint"]
[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
tables = ["rise_constraint", "fall_constraint"]
[[arc]]
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
tables = ["rise_constraint"]
[[arc]]
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
tables = ["rise_constraint"]
[[arc]]
pin = "RESET_B"
related_pin = "RESET_B"
timing_type = "min_pulse_width"
tables = ["fall_constraint"]
