* rc held low
vdd1 vdd 0 1.2
rleak vdd 0 1meg
vin in 0 0
r1 in out 1k
c1 out 0 10f
.control
set num_threads=1
tran 10p 5n
meas tran prime_out FIND v(out) AT=0.5n
meas tran delay_out TRIG v(in) VAL=0.6 RISE=1 TARG v(out) VAL=0.6 RISE=1
meas tran final_out FIND v(out) AT=4n
meas tran q1 INTEG i(vdd1) FROM=1n TO=3n
meas tran ib1 AVG i(vdd1) FROM=0.5n TO=1n
echo "SPCORNER DECK END"
.endc
.end
