* jleak timing constraint trials: {{title}}
*
* Many independent trials of one constraint table in one run: instance X_<k> is one trial (one
* table point at one offset or pulse width). {{start}} then the trial's two events (linear ramps whose transition is the
* kit's slew definition, timed at the input threshold). Inputs with the same waveform share a
* source. Every output carries {{load}} F.
*
* Measures (all of them succeed on any waveform, so that a failing trial is a value, not a
* simulator error): max/min of an output over a window, the output at the end; on the relaxed
* trials also the threshold crossing times of the expected output changes.
.include "{{model_card}}"
* chgtol: see CHGTOL in src/timing/constraint/deck.rs (the extracted capacitors control the step)
.options klu method=gear {{options}}
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}
.temp {{temp}}

{{subckts}}
{{supply}}
{{sources}}
{{instances}}
{{loads}}{{initial}}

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
