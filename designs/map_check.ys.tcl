yosys -import

read_liberty -lib $::env(SPCORNER_LIB)
read_liberty -lib $::env(KIT_LOGIC_LIB)
read_verilog $::env(DESIGN)
synth -top map_check -flatten

# SEQUENTIAL CELLS FROM OUR LIBRARY, LOGIC FROM THE KIT
dfflibmap -liberty $::env(SPCORNER_LIB)
abc -liberty $::env(KIT_LOGIC_LIB)
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $::env(SPCORNER_LIB) -liberty $::env(KIT_LOGIC_LIB)
write_verilog -noattr -noexpr $::env(MAPPED)
