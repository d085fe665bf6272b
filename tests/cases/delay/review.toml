# Off-grid delay and slew values that a review's draw (seed 20261220) found beyond 5 % and 2 ps
# against direct ngspice runs at tt_1p20V_25C, each kept as a fixed point of the off-grid delay gate.
# Slews are in ns at a delay scale of 1 and scale with the corner; loads are in pF.

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "Q_N"
related_pin = "CLK"
timing_type = "rising_edge"
table = "fall_transition"
slew = 0.02333
load = 0.005142
source = "review draw, seed 20261220"

[[point]]
cell = "sg13g2_dfrbp_2"
pin = "Q_N"
related_pin = "RESET_B"
timing_type = "preset"
table = "rise_transition"
slew = 0.047
load = 0.009649
source = "review draw, seed 20261220"

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "Q_N"
related_pin = "CLK"
timing_type = "rising_edge"
when = "SCE"
table = "fall_transition"
slew = 0.4655
load = 0.005182
source = "review draw, seed 20261220"

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
when = "SCE"
table = "rise_transition"
slew = 0.9641
load = 0.009445
source = "review draw, seed 20261220"

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "Q_N"
related_pin = "CLK"
timing_type = "rising_edge"
when = "SCE"
table = "fall_transition"
slew = 0.9641
load = 0.009445
source = "review draw, seed 20261220"

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
table = "rise_transition"
slew = 0.7058
load = 0.009169
source = "review draw, seed 20261220"

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "Q_N"
related_pin = "CLK"
timing_type = "rising_edge"
table = "fall_transition"
slew = 0.7058
load = 0.009169
source = "review draw, seed 20261220"

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "Q_N"
related_pin = "CLK"
timing_type = "rising_edge"
table = "fall_transition"
slew = 0.08958
load = 0.004604
source = "review draw, seed 20261220"

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "Q_N"
related_pin = "CLK"
timing_type = "rising_edge"
table = "fall_transition"
slew = 1.11
load = 0.002619
source = "review draw, seed 20261220"

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "Q"
related_pin = "SET_B"
timing_type = "preset"
table = "rise_transition"
slew = 0.8787
load = 0.007697
source = "review draw, seed 20261220"

[[point]]
cell = "sg13g2_sdfbbp_1"
pin = "Q_N"
related_pin = "SET_B"
timing_type = "clear"
table = "cell_fall"
slew = 0.8787
load = 0.007697
source = "review draw, seed 20261220"

[[point]]
cell = "sg13g2_dllrq_1"
pin = "Q"
related_pin = "RESET_B"
timing_type = "clear"
table = "fall_transition"
slew = 0.935
load = 0.00294
source = "review draw, seed 20261220"

[[point]]
cell = "sg13g2_dllrq_1"
pin = "Q"
related_pin = "RESET_B"
timing_type = "preset"
table = "rise_transition"
slew = 2.022
load = 0.004532
source = "review draw, seed 20261220"
