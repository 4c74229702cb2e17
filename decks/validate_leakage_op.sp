* jleak validate, state operating point: {{title}}
*
* The circuit of validate_leakage_tran.sp with every input a DC source at its final level and
* every node seeded (.nodeset) with its voltage at the end of the hold: the settled state.
* Rails: VSS at {{vss}} V and VDD at {{vdd}} V: plain (VSS at ngspice's ground) first, split
* (VSS at -Vdd/2, VDD at +Vdd/2) where no plain operating point converges (FF -40 C: "timestep
* too small" in ngspice's transient op on some states). The VDD source's own branch current is
* the supply current; VSS is an ammeter to its rail.
.include "{{model_card}}"
.options {{options}}
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}

{{cell_subckt}}
VDD vdd 0 {{vdd}}
VRAILN vssrail 0 {{vss}}
VSS vss vssrail 0
{{inputs}}
X1 {{ports}} {{cell}}
{{loads}}
{{nodesets}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
set wr_singlescale
set wr_vecnames
option temp={{temp}}
op
wrdata validate_op.txt {{vectors}}
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
