* jleak clock-to-output delay: {{title}}
*
* One instance of the cell, VSS at ngspice's ground; the supply ramps up from 0 V over the
* first 50 ps (every input starts at 0 V). CLK and D are linear ramps of {{slew}} s
* (0-100 %); the output drives {{load}} F. Any further input (SLEEP of a sleepy-keeper
* variant) is held at 0 (active). CLK edges: {{clk_edges}}; D edges: {{d_edges}}. The first
* clock pulse sets a known state; the next two rising edges (with D at 1, then at 0) are the
* measured ones: the waveforms of CLK and the output are written with a maximum step of
* {{tmax}} s and the 50 % crossings are interpolated by jleak.
.include "{{model_card}}"
.options method=gear
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}

{{cell_subckt}}
VDD vdd 0 {{vdd}}
{{sources}}
X1 {{ports}} {{cell}}
CL out 0 {{load}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
set wr_singlescale
set wr_vecnames
option temp={{temp}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
wrdata delay.txt v(clk) v(out)
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
