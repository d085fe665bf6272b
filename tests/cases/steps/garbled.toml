[sg13g2_dlhrq_1]
hold_D = 0.005
setup_D =
