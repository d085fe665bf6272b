[sg13g2_dlhrq_1]
hold_D = "fine"
