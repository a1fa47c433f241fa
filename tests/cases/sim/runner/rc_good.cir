* rc good: two-pole RC ladder under a pulse; needs no kit model and ends at tstop
V1 in 0 pulse(0 1 1n 100p 100p 5n 10n)
R1 in a 1k
C1 a 0 1p
R2 a b 1k
C2 b 0 1p
.tran 10p 20n
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(a) v(b)
.endc
.end
