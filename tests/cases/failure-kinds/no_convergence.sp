* failure kind "no convergence": the switch of timestep_too_small.sp with its supply at 1 V
* from the start has no operating point: direct Newton, dynamic and true gmin stepping and
* source stepping all fail. The transient op is off, as in the project's operating-point decks
* (src/spice/limits.rs): here its time loop crawls for minutes with no count of its own.
V1 vdd 0 1
R1 vdd a 1k
S1 a 0 a 0 sw
.model sw sw vt=0.5 vh=0 ron=1e-6 roff=1e12
C1 a 0 1e-21
.control
optran 1 1 1 0 10u 0
set wr_vecnames
op
wrdata out.txt v(a)
rusage totiter traniter tranpoints accept rejected
.endc
.end
