* rc tmax absurd: ngspice sets its smallest step from tmax (1e6 s here), so at the first pulse
* edge the step it needs is "too small" and the run stops near 1 ns of 20 ns
V1 in 0 pulse(0 1 1n 100p 100p 5n 10n)
R1 in a 1k
C1 a 0 1p
R2 a b 1k
C2 b 0 1p
.tran 10p 20n 0 1e6
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(a) v(b)
.endc
.end
