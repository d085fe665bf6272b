# Fixed off-grid points of the check gate, one or more per check table. Slews are in ns at a delay
# scale of 1 and scale with the corner. Across the tables both axes are off the grid, and each axis
# has points in its last interval (1.263 ns to 2.5074 ns). A point that names a corner is judged at that
# corner only.

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
constrained_slew = 0.25
related_slew = 0.9

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
constrained_slew = 1.9
related_slew = 0.3

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.3
related_slew = 1.9

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 0.8
related_slew = 0.15

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
table = "rise_constraint"
constrained_slew = 2.0
related_slew = 2.2

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
table = "rise_constraint"
constrained_slew = 0.1
related_slew = 0.7

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
table = "rise_constraint"
constrained_slew = 0.3

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
table = "fall_constraint"
constrained_slew = 1.9

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "RESET_B"
related_pin = "RESET_B"
timing_type = "min_pulse_width"
table = "fall_constraint"
constrained_slew = 0.8

# Where the flip-flop's tables on the kit's four clock slews missed (design review V1): small data
# slews and clock slews inside the kit's first interval.

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
constrained_slew = 0.0186
related_slew = 0.2

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
constrained_slew = 0.0186
related_slew = 0.25

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 0.0966
related_slew = 0.2

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
table = "rise_constraint"
constrained_slew = 0.0186
related_slew = 0.2

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
table = "rise_constraint"
constrained_slew = 0.0186
related_slew = 0.2

# Both axes inside their first interval

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.05
related_slew = 0.06

# Latches and the clock gate. Many related-pin slews lie in the first intervals, where ordinary
# clock slews are.

[[point]]
cell = "sg13g2_dlhrq_1"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
table = "rise_constraint"
constrained_slew = 0.05
related_slew = 0.25

[[point]]
cell = "sg13g2_dlhrq_1"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
table = "fall_constraint"
constrained_slew = 1.9
related_slew = 0.05

[[point]]
cell = "sg13g2_dlhrq_1"
pin = "D"
related_pin = "GATE"
timing_type = "hold_falling"
table = "rise_constraint"
constrained_slew = 0.45
related_slew = 1.9

[[point]]
cell = "sg13g2_dlhrq_1"
pin = "D"
related_pin = "GATE"
timing_type = "hold_falling"
table = "fall_constraint"
constrained_slew = 0.13
related_slew = 0.9

[[point]]
cell = "sg13g2_dlhrq_1"
pin = "RESET_B"
related_pin = "GATE"
timing_type = "recovery_falling"
table = "rise_constraint"
constrained_slew = 0.9
related_slew = 0.13

[[point]]
cell = "sg13g2_dlhrq_1"
pin = "RESET_B"
related_pin = "GATE"
timing_type = "removal_falling"
table = "rise_constraint"
constrained_slew = 0.25
related_slew = 0.45

[[point]]
cell = "sg13g2_dlhrq_1"
pin = "GATE"
related_pin = "GATE"
timing_type = "min_pulse_width"
table = "rise_constraint"
constrained_slew = 0.13

[[point]]
cell = "sg13g2_dlhrq_1"
pin = "RESET_B"
related_pin = "RESET_B"
timing_type = "min_pulse_width"
table = "fall_constraint"
constrained_slew = 1.9

[[point]]
cell = "sg13g2_dllrq_1"
pin = "D"
related_pin = "GATE_N"
timing_type = "setup_rising"
table = "rise_constraint"
constrained_slew = 0.25
related_slew = 0.05

[[point]]
cell = "sg13g2_dllrq_1"
pin = "D"
related_pin = "GATE_N"
timing_type = "setup_rising"
table = "fall_constraint"
constrained_slew = 0.9
related_slew = 1.9

[[point]]
cell = "sg13g2_dllrq_1"
pin = "D"
related_pin = "GATE_N"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 1.9
related_slew = 0.45

[[point]]
cell = "sg13g2_dllrq_1"
pin = "D"
related_pin = "GATE_N"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 0.05
related_slew = 0.13

[[point]]
cell = "sg13g2_dllrq_1"
pin = "RESET_B"
related_pin = "GATE_N"
timing_type = "recovery_rising"
table = "rise_constraint"
constrained_slew = 0.45
related_slew = 0.9

[[point]]
cell = "sg13g2_dllrq_1"
pin = "RESET_B"
related_pin = "GATE_N"
timing_type = "removal_rising"
table = "rise_constraint"
constrained_slew = 0.13
related_slew = 0.25

[[point]]
cell = "sg13g2_dllrq_1"
pin = "GATE_N"
related_pin = "GATE_N"
timing_type = "min_pulse_width"
table = "fall_constraint"
constrained_slew = 0.45

[[point]]
cell = "sg13g2_dllrq_1"
pin = "RESET_B"
related_pin = "RESET_B"
timing_type = "min_pulse_width"
table = "fall_constraint"
constrained_slew = 0.05

[[point]]
cell = "sg13g2_slgcp_1"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
constrained_slew = 0.13
related_slew = 0.05

[[point]]
cell = "sg13g2_slgcp_1"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
constrained_slew = 0.45
related_slew = 0.25

[[point]]
cell = "sg13g2_slgcp_1"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.9
related_slew = 0.05

[[point]]
cell = "sg13g2_slgcp_1"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 0.05
related_slew = 1.9

[[point]]
cell = "sg13g2_slgcp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
constrained_slew = 1.9
related_slew = 0.13

[[point]]
cell = "sg13g2_slgcp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
constrained_slew = 0.25
related_slew = 0.9

[[point]]
cell = "sg13g2_slgcp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.05
related_slew = 0.45

[[point]]
cell = "sg13g2_slgcp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 0.9
related_slew = 0.13

[[point]]
cell = "sg13g2_slgcp_1"
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
table = "rise_constraint"
constrained_slew = 0.9

[[point]]
cell = "sg13g2_slgcp_1"
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
table = "fall_constraint"
constrained_slew = 0.25

# The scan flip-flop, one point per check table. The non-sequential points and the pulse widths of
# RESET_B and SET_B are read with a clock on RESET_B or on the pulsed pin, without which OpenSTA
# does not judge them.

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
constrained_slew = 0.05
related_slew = 0.9

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
constrained_slew = 1.9
related_slew = 0.12

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.14
related_slew = 1.8

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 0.45
related_slew = 0.06

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
constrained_slew = 0.22
related_slew = 0.5

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
constrained_slew = 0.85
related_slew = 0.25

# The miss that opened the study of the last clock-slew interval (design review G3)
[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
constrained_slew = 0.1581
related_slew = 1.871

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 2.1
related_slew = 0.8

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 0.07
related_slew = 0.13

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
constrained_slew = 0.12
related_slew = 0.04

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
constrained_slew = 0.5
related_slew = 2.0

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 1.0
related_slew = 0.4

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 0.26
related_slew = 0.22

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
table = "rise_constraint"
constrained_slew = 1.6
related_slew = 0.05

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
table = "rise_constraint"
constrained_slew = 0.04
related_slew = 0.26

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
table = "rise_constraint"
constrained_slew = 0.2
related_slew = 1.5

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SET_B"
related_pin = "CLK"
timing_type = "removal_rising"
table = "rise_constraint"
constrained_slew = 0.75
related_slew = 0.15

# The non-sequential setup of SET_B against RESET_B (0.15 and 0.45 ns) has no point while the table is
# left out of the library, because it misses with a clock fall near the later release (design review E1).

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SET_B"
related_pin = "RESET_B"
timing_type = "non_seq_hold_rising"
table = "rise_constraint"
constrained_slew = 0.4
related_slew = 0.75

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
table = "rise_constraint"
constrained_slew = 0.24

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
table = "fall_constraint"
constrained_slew = 1.7

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "RESET_B"
related_pin = "RESET_B"
timing_type = "min_pulse_width"
table = "fall_constraint"
constrained_slew = 0.06

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "SET_B"
related_pin = "SET_B"
timing_type = "min_pulse_width"
table = "fall_constraint"
constrained_slew = 0.95

# Points inside the intervals where the check tables at the low supplies bent between their grid points
# (constrained 0.174 to 0.3294 ns, related 0.6408 to 1.263 ns, times k), each judged at its corner only

[[point]]
corner = "tt_0p50V_25C"
cell = "sg13g2_dfrbp_2"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.25
related_slew = 0.9

[[point]]
corner = "tt_0p50V_25C"
cell = "sg13g2_dfrbp_2"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.174
related_slew = 0.9

[[point]]
corner = "tt_0p50V_25C"
cell = "sg13g2_dfrbp_2"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.3294
related_slew = 0.9

[[point]]
corner = "tt_0p50V_25C"
cell = "sg13g2_slgcp_1"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.174
related_slew = 0.9

[[point]]
corner = "tt_0p50V_25C"
cell = "sg13g2_slgcp_1"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.25
related_slew = 0.9

[[point]]
corner = "tt_0p30V_25C"
cell = "sg13g2_dlhrq_1"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
table = "fall_constraint"
constrained_slew = 0.25
related_slew = 0.9

[[point]]
corner = "tt_0p30V_25C"
cell = "sg13g2_dlhrq_1"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
table = "fall_constraint"
constrained_slew = 0.3294
related_slew = 0.9

[[point]]
corner = "tt_0p30V_25C"
cell = "sg13g2_dlhrq_1"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
table = "fall_constraint"
constrained_slew = 0.174
related_slew = 0.9

[[point]]
corner = "tt_0p30V_25C"
cell = "sg13g2_dlhrq_1"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
table = "fall_constraint"
constrained_slew = 0.25
related_slew = 0.6408

[[point]]
corner = "tt_0p30V_25C"
cell = "sg13g2_dlhrq_1"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
table = "fall_constraint"
constrained_slew = 0.25
related_slew = 1.263

[[point]]
corner = "tt_0p30V_25C"
cell = "sg13g2_dlhrq_1"
pin = "RESET_B"
related_pin = "GATE"
timing_type = "recovery_falling"
table = "rise_constraint"
constrained_slew = 0.25
related_slew = 0.9

[[point]]
corner = "tt_0p30V_25C"
cell = "sg13g2_dlhrq_1"
pin = "RESET_B"
related_pin = "GATE"
timing_type = "recovery_falling"
table = "rise_constraint"
constrained_slew = 0.3294
related_slew = 0.9

# A grid entry where the clock gate's hold of a rising enable lies near zero, so that a keep trial watching
# GCLK too briefly shows as an absolute error above 5 ps (design review W3); with the point at 0.174 and 0.9 above
[[point]]
corner = "tt_0p50V_25C"
cell = "sg13g2_slgcp_1"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.174
related_slew = 0.79635
