* jleak validate, state set-up transient: {{title}}
*
* The validator's own replay of one leakage state, independent of cell_tran.sp: one instance
* of the cell alone, plain rails (VSS at ngspice's ground), a power-up from 0 V (supply and
* inputs reach their first levels at {{t_ramp}}), then the state's switching sequence with one
* input change per {{step}} and {{edge}} edges, then a hold at the final inputs until {{tstop}}.
* The run starts at 0 (its count limit counts every time point) with a maximum step of
* {{tmax}}; jleak keeps the rows of the last part of the hold (from {{tstart}}): its end seeds
* the operating point of validate_leakage_op.sp. Outputs carry {{load}} F to VSS.
* VBRK only forces breakpoints (small steps after every edge; the OSDI model stops with
* "timestep too small" when the step grows fast after an edge).
.include "{{model_card}}"
.options method=gear {{options}}
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}

{{cell_subckt}}
VDD vdd 0 PWL(0 0 {{t_ramp}} {{vdd}})
VSS vss 0 0
{{inputs}}
{{breakpoints}}
X1 {{ports}} {{cell}}
{{loads}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
set wr_singlescale
set wr_vecnames
option temp={{temp}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata validate_tran.txt {{vectors}}
{{averages}}
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
