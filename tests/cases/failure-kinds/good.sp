* a deck that runs: the next rung of a ladder.
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
set wr_vecnames
op
wrdata out.txt v(b)
rusage totiter traniter tranpoints accept rejected
.endc
.end
