yosys -import

# OUR LIBRARY ALONE: the design has no logic
read_liberty -lib $::env(SPCORNER_LIB)
read_verilog $::env(DESIGN)
synth -top map_check_seq -flatten
dfflibmap -liberty $::env(SPCORNER_LIB)
opt_clean -purge
check -assert
stat -liberty $::env(SPCORNER_LIB)
write_verilog -noattr -noexpr $::env(MAPPED)
