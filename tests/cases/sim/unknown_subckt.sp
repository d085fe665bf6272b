* instance of an undefined subckt
vdd1 vdd 0 1.2
x1 vdd out nosuchcell
r1 out 0 1k
.control
set num_threads=1
tran 10p 5n
meas tran final_out FIND v(out) AT=4n
echo "SPCORNER DECK END"
.endc
.end
