* jleak validate, pin capacitance: {{title}}
*
* The validator's own re-measurement, independent of pin_cap.sp: one deck per pin. Instance
* X_<k> has the measured pin driven by its own source VP_<k> and the other inputs tied to the
* rails in combination k; outputs unloaded; the kit's extracted netlist. The supply (and every
* input tied high) ramps up from 0 V over {{t_ramp}}. The pin leaves its rest level at
* {{edges}} edges {{period}} apart with {{slew}} ramps; edges 1-2 condition the stored state,
* edges 3-4 are measured.
*
* Charge: ngspice's own .meas integral of the source current over each measured window
* (from {{guard}} before the edge to {{guard}} before the next one), with the static current
* at the window's ends (.meas find) written beside it, so that it can be taken out.
.include "{{model_card}}"
.options klu method=gear {{options}}
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}
.temp {{temp}}

{{subckts}}
VDD vdd 0 PWL(0 0 {{t_ramp}} {{vdd}})
{{drives}}
{{instances}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{measures}}
{{echoes}}
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
