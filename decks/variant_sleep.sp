* jleak sleepy-keeper sleep run: {{title}}
*
* One instance of the variant cell per state, each with its own supply, ground and input
* drivers; SLEEP is one of the inputs. Each instance follows its state's switching sequence in
* active mode (SLEEP=0, one change per {{step}} s, {{edge}} s edges), then SLEEP rises at
* {{t_sleep}} s and stays high until {{t_wake}} s, then falls, and the cell runs active until
* {{tstop}} s.
* - Sleep leakage: each branch current's time average (meas AVG, over ngspice's own time
*   points) over the last half of the sleep window, and the VDD current's over each of its
*   two quarters (the settle check); written to sleep_avg.txt.
* - Retention: the outputs at {{tstop}} s against the state's expected outputs.
* Rails shifted (VDD at ngspice's ground, VSS at -Vdd) so that the VDD branch currents are not
* quantised (see cell_op.sp), or plain (VSS at ground) where a shifted start failed. The run
* starts from the operating point of the powered cells or, where that fails, powers up: every
* source starts at VSS and reaches its level at 50 ps.
* VBRK forces small, geometrically growing steps after every edge (see cell_tran.sp); the
* maximum step inside the sleep window is {{tmax}} s.
.include "{{model_card}}"
.options {{tran_options}}
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}

{{cell_subckt}}
{{breakpoints}}
{{instances}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
set wr_singlescale
set wr_vecnames
option temp={{temp}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
wrdata sleep.txt {{vectors}}
{{measures}}
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
