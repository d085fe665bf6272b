[sg13g2_dlhrq_1]
setup_D = 0.01
