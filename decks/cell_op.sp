* jleak cell state operating point: {{title}}
*
* The circuit of cell_tran.sp with every input at its final value, as DC sources, and each
* node seeded (.nodeset) with its voltage at the end of the transient hold: the operating
* point is then the fully settled state that the switching sequence established. Rails: first
* shifted (VDD pins at 0 V, VSS at -Vdd: the VDD branch currents are read without the
* quantisation seen at 0.7 V), plain (VSS at 0 V) if that fails.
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
