# Test description in the layout of cells/<cell>.toml, with made-up structure for the tests.
name = "sg13g2_dlhq_1"
kind = "latch"
footprint = "dlhq"
ports = ["D", "GATE", "Q", "VDD", "VSS"]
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
name = "D"
direction = "input"
[[pin]]
name = "GATE"
direction = "input"

[latch]
variables = ["IQ", "IQN"]
enable = "GATE"
data_in = "D"

[[arc]]
pin = "Q"
related_pin = "D"
timing_sense = "positive_unate"
tables = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
[[arc]]
pin = "Q"
related_pin = "GATE"
timing_type = "rising_edge"
timing_sense = "non_unate"
tables = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
[[arc]]
pin = "D"
related_pin = "GATE"
timing_type = "hold_falling"
tables = ["rise_constraint", "fall_constraint"]
[[arc]]
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
tables = ["rise_constraint", "fall_constraint"]
[[arc]]
pin = "GATE"
related_pin = "GATE"
timing_type = "min_pulse_width"
tables = ["rise_constraint"]
