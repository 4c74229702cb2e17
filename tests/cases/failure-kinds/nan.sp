* failure kind "NaN in the solution": a behavioural source whose value is 0/0 wherever its
* control is positive; the operating point ends with NaN node voltages.
V1 a 0 1
B1 b 0 V = v(a) > 0 ? 0/0 : 0
R1 b 0 1k
.control
set wr_vecnames
op
wrdata out.txt v(b)
rusage totiter traniter tranpoints accept rejected
.endc
.end
