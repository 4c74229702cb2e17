* jleak pin capacitance: {{title}}
*
* Charge integration on the kit's extracted netlist. Instance X_<p>_<k> measures input pin <p>
* with the other inputs in state k (every combination of them at 0 and vdd, one instance
* each): pin <p> is driven on node d_<p>_<k> by its own ideal source VD_<p>_<k> (+ at the pin),
* the other inputs are tied to the rails (0 or vdd), outputs are unloaded (o_<p>_<k>_<pin>).
* VSS is ngspice's ground.
*
* Charge meter: F q_<p>_<k> copies the current into the pin into a {{meter_c}} F capacitor
* (with {{meter_r}} Ohm to ground for a DC path), so v(q_<p>_<k>) * {{meter_c}} F is the charge
* delivered into the pin, integrated by ngspice with the cell's own time steps and formula.
*
* Power-up: the operating point is taken with every node at 0 V; VDD (and with it every input
* tied to vdd or resting high) ramps up over the first {{t_powerup}}. A DC operating point of
* all states at once failed on DFFASRHQNx1 (floating internal nodes while set and reset are
* both active: singular matrix, gmin and source stepping failed).
*
* Every driven pin leaves its rest level at {{edges}} edges {{period}} apart: edges 1-2 (ramp
* {{slew_fast}}, 0-100 %) condition the stored state, {{cross_check}}
.include "{{model_card}}"
* klu: the default sparse solver pivots badly on extracted flops (NaN op); gear: trapezoidal
* rings on ideal-source branch currents after edges; abstol: see src/cell/pin_cap.rs.
.options klu method=gear {{solver_options}}
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}
.temp {{temp}}

{{subckts}}
VDD vdd 0 PWL(0 0 {{t_powerup}} {{vdd}})
{{drive_sources}}
{{meters}}
{{instances}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
set wr_singlescale
set wr_vecnames
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata pin_cap.txt {{vectors}}
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
