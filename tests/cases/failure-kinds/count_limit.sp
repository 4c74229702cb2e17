* failure kind "count limit": a 1 GHz sine over 1 ms at a 1 fs step (10^12 points) stopped by
* its count of time points (`stop after`).
V1 a 0 SIN(0 1 1G)
R1 a 0 1k
.control
set wr_vecnames
stop after 2000
tran 1f 1m
wrdata out.txt v(a)
rusage totiter traniter tranpoints accept rejected
.endc
.end
