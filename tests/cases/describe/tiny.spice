* Port lists only; the bodies are not read.
.subckt tiny_dfr Q CLK D RESET_B VDD VSS
XN1 Q D VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt tiny_icg GCLK CLK
+ GATE VPWR VGND
XP1 GCLK CLK VPWR VPWR sg13_lv_pmos w=420.00n l=130.00n
.ends
