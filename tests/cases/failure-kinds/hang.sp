* failure kind "hang": the sine of count_limit.sp without a count limit runs for hours; only the
* wall-clock hang-breaker stops it.
V1 a 0 SIN(0 1 1G)
R1 a 0 1k
.control
set wr_vecnames
tran 1f 1m
wrdata out.txt v(a)
.endc
.end
