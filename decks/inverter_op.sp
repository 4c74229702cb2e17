* jleak reference inverter operating point: {{title}}
*
* The kit's inverter (plain CDL) twice, once with its input low (X0) and once high (X1), each
* with its own supply ammeter, at the shipped corner's supply and temperature. No state to
* set up and no stack to settle: its leakage is one off device's, so it tells whether an
* offset from the kit's tables lies in the device model or in the sequential set-up.
* Rails shifted (VDD at ngspice's ground, VSS at -Vdd): branch currents at 0 V are read
* without the quantisation seen at 0.7 V. gmin 1e-18 S: the default 1e-12 S shunts pA.
.include "{{model_card}}"
.options {{solver_options}}
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}

{{cell_subckt}}
VRAILN vssrail 0 {{v_low}}
VDD0 0 vdd0 0
VDD1 0 vdd1 0
VIN0 in0 0 {{v_low}}
VIN1 in1 0 0
X0 {{ports0}}
X1 {{ports1}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
set wr_singlescale
set wr_vecnames
option temp={{temp}}
op
wrdata op.txt v(out0) v(out1) i(VDD0) i(VDD1) i(VIN0) i(VIN1) i(VRAILN)
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
