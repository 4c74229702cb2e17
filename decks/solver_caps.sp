* jleak solver device capacitances: {{title}}
*
* Small-signal capacitances of one nmos and one pmos (l={{l}}, nfin={{nfin}}), source and bulk
* at ground (pmos: at the negated voltages), at {{temp}} C, off (gate at the source, drain at
* Vdd={{vdd}} V) and on (gate at Vdd, drain at the source). The own solver uses constant
* gate-source, gate-drain and gate-bulk capacitances: the mean of the two biases. The kit's
* cells give no source/drain areas, so the model's junction capacitances are zero (cjst, cjdt).
.include "{{model_card}}"
.options gmin=1e-18
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}

VGN gn 0 0
VDN dn 0 {{vdd}}
NN dn gn 0 0 {{nmodel}} l={{l}} nfin={{nfin}}
VGP 0 gp 0
VDP 0 dp {{vdd}}
NP dp gp 0 0 {{pmodel}} l={{l}} nfin={{nfin}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
set wr_singlescale
set wr_vecnames
set appendwrite
option temp={{temp}}
op
wrdata caps.txt @nn[cgg] @nn[cgs] @nn[cgd] @nn[cjst] @nn[cjdt] @np[cgg] @np[cgs] @np[cgd] @np[cjst] @np[cjdt]
unset wr_vecnames
alter VGN dc = {{vdd}}
alter VDN dc = 0
alter VGP dc = {{vdd}}
alter VDP dc = 0
op
wrdata caps.txt @nn[cgg] @nn[cgs] @nn[cgd] @nn[cjst] @nn[cjdt] @np[cgg] @np[cgs] @np[cgd] @np[cjst] @np[cjdt]
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
