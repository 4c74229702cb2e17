* jleak cell state terminal-current probe: {{title}}
*
* The settled operating point of cell_op.sp (inputs as DC sources, every node seeded with its
* voltage at the end of the transient hold), with the cell subckt rewritten so that every
* terminal of every device is reached through a 0 V source from its net:
*   VQ_<device>_<d|g|s|b> <net> q_<device>_<terminal> 0
* so i(v.x<state>.vq_<device>_<terminal>) is the current INTO that device terminal. The VDD
* current is split from these (src/cell/components.rs): channel, junction/GIDL (bulk
* terminals) and gate. The sources add branch unknowns only: the circuit is the same.
.include "{{model_card}}"
.options {{solver_options}}
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}

{{cell_subckt}}
{{instances}}
{{nodesets}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
set wr_singlescale
set wr_vecnames
option temp={{temp}}
op
wrdata op.txt {{vectors}}
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
