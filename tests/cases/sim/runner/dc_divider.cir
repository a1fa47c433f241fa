* dc divider: 13 sweep points, 0 to 1.2 V in 0.1 V steps
VA in 0 0
R1 in a 1k
R2 a b 1k
R3 b 0 1k
.dc VA 0 1.2 0.1
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(a) v(b)
.endc
.end
