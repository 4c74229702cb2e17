* failure kind "timestep too small": an ideal switch that opens and closes on its own node's
* voltage (1e-21 F): once the ramp takes the node to the switch's threshold the transient cuts
* its step below the minimum. The operating point at t = 0 is trivial (the ramp starts at 0 V).
V1 vdd 0 PWL(0 0 100p 1)
R1 vdd a 1k
S1 a 0 a 0 sw
.model sw sw vt=0.5 vh=0 ron=1e-6 roff=1e12
C1 a 0 1e-21
.control
set wr_vecnames
tran 1p 1n
wrdata out.txt v(a)
rusage totiter traniter tranpoints accept rejected
.endc
.end
