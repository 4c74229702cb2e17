* jleak cell state transient: {{title}}
*
* One instance of the cell per state, each with its own supply, ground and input drivers. Each
* input follows the state's switching sequence (one change per {{step}} s, {{edge}} s edges),
* then all inputs hold their final values until {{tstop}} s. The run starts at 0 (so that its
* count limit counts every time point); jleak keeps the written rows of the last part of the
* hold (from {{tstart}} s): the end point seeds the operating point of cell_op.sp.
*
* Rails: VDDRAIL and VSSRAIL, shifted (VDD at ngspice's ground) or plain (VSS at ground):
* the initial operating point converges in one and not the other on some cells. The run
* starts from the operating point of the powered cells at their first inputs or, where that
* fails, powers up: the supply and every input start at VSS and reach their levels at 50 ps.
* method=gear: trapezoidal integration rings on source branch currents after edges. Default
* tolerances: the transient only establishes the state (the 1e-18 S gmin and fA abstol of
* the operating point made the initial operating point of several instances fail).
* VBRK forces breakpoints: small steps after every edge, growing geometrically (ngspice's
* own step growth after an edge ends in "timestep too small" with this model). The maximum
* step is {{tmax}}, the smaller of tstep ({{tstep}}) and (tstop-tstart)/50, which ngspice took
* when the run started at tstart.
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
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata tran_end.txt {{vectors}}{{measures}}
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
