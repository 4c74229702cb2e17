* jleak validate, timing: {{title}}
*
* The validator's own replay of one delay arc in one direction at off-grid table points,
* independent of the characteriser's decks. One instance X_<k> of the cell per point, from the
* kit's extracted netlist (parasitics included), VSS at ngspice's ground. The supply and every
* input start at 0 V and reach their first levels at {{t_ramp}}; the side inputs follow the
* starting state's switching sequence (one change per {{step}}, {{edge}} edges) and then hold.
* The related pin of instance k follows the same sequence, then makes the measured edge at
* {{t_edge}}: {{edge_shape}}. The measured output of instance k
* carries the point's load to ground; other outputs are open.
*
* Measured per instance (ngspice .meas): the related pin's crossing of the input threshold,
* the output's first crossings of its output threshold and both slew thresholds after the
* edge (either direction; the claimed direction's thresholds), and the output's voltage just before the edge and at the end (the direction the
* output actually moved).
.include "{{model_card}}"
.options klu method=gear {{options}}
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}
.temp {{temp}}

{{subckts}}
VDD vdd 0 PWL(0 0 {{t_ramp}} {{vdd}})
{{sources}}
{{instances}}
{{loads}}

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
