* rc floating node: b sits between two capacitors with no DC path, so the operating point is
* singular; ngspice warns "singular matrix", exits 0 and still writes waves up to tstop
V1 in 0 1
R1 in a 1k
C1 a b 1p
C2 b 0 1p
.tran 10p 20n
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(a) v(b)
.endc
.end
