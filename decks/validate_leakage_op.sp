* jleak validate, state operating point: {{title}}
*
* The circuit of validate_leakage_tran.sp with every input a DC source at its final level and
* every node seeded (.nodeset) with its voltage at the end of the hold: the settled state.
* Plain rails (VSS at ngspice's ground); the VDD source's own branch current is the supply
* current, VSS is an ammeter.
.include "{{model_card}}"
.options itl1=5000 {{options}}

{{cell_subckt}}
VDD vdd 0 {{vdd}}
VSS vss 0 0
{{inputs}}
X1 {{ports}} {{cell}}
{{loads}}
{{nodesets}}

.control
set wr_singlescale
set wr_vecnames
option temp={{temp}}
op
wrdata validate_op.txt {{vectors}}
.endc
.end
