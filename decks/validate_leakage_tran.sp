* jleak validate, state set-up transient: {{title}}
*
* The validator's own replay of one leakage state, independent of cell_tran.sp: one instance
* of the cell alone, plain rails (VSS at ngspice's ground), a power-up from 0 V (supply and
* inputs reach their first levels at {{t_ramp}}), then the state's switching sequence with one
* input change per {{step}} and {{edge}} edges, then a hold at the final inputs until {{tstop}}.
* Only the last part of the hold (from {{tstart}}) is written: its end seeds the operating
* point of validate_leakage_op.sp. Outputs carry {{load}} F to VSS.
* VBRK only forces breakpoints (small steps after every edge; the OSDI model stops with
* "timestep too small" when the step grows fast after an edge).
.include "{{model_card}}"
.options method=gear {{options}}

{{cell_subckt}}
VDD vdd 0 PWL(0 0 {{t_ramp}} {{vdd}})
VSS vss 0 0
{{inputs}}
{{breakpoints}}
X1 {{ports}} {{cell}}
{{loads}}

.control
set wr_singlescale
set wr_vecnames
option temp={{temp}}
tran {{tstep}} {{tstop}} {{tstart}}
wrdata validate_tran.txt {{vectors}}
{{averages}}
.endc
.end
