* jleak cell state transient: {{title}}
*
* One instance of the cell per state, each with its own supply, ground and input drivers. Each
* input follows the state's switching sequence (one change per {{step}} s, {{edge}} s edges),
* then all inputs hold their final values until {{tstop}} s. Only the last part of the hold
* (from {{tstart}} s) is written out: the end point seeds the operating point of cell_op.sp.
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
* step is tstep ({{tstep}}), as ngspice takes the smaller of tstep and (tstop-tstart)/50.
.include "{{model_card}}"
.options {{tran_options}}

{{cell_subckt}}
{{breakpoints}}
{{instances}}

.control
set wr_singlescale
set wr_vecnames
option temp={{temp}}
tran {{tstep}} {{tstop}} {{tstart}}
wrdata tran_end.txt {{vectors}}{{measures}}
.endc
.end
