* jleak delay arc: {{title}}
*
* One instance of the cell per output load ({{loads}} F), all driven by the same input sources
* (shared nodes in_<pin>); VSS is ngspice's ground. Netlist: {{netlist}}.
*
* Power-up: the operating point is taken with every node at 0 V; the supply and every input
* reach their first levels at {{t_powerup}}. The inputs then follow the set-up sequence, one
* step per {{step}} ({{edge}} edges), the last held {{hold}} so that the outputs settle at their
* loads, and at {{t_edge}} the related pin makes the measured edge: a linear ramp of {{ramp}} (0-100 %), the kit's input
* transition between its slew thresholds. The run continues until {{tstop}}; the waveforms of
* the related pin and of every loaded output are kept from {{tstart}} on (the run starts at 0,
* so that its count limit counts every time point; jleak drops the earlier rows), and jleak
* interpolates the threshold crossings (delay thresholds and slew thresholds from the kit's
* library header). VBRK forces breakpoints: small steps after every corner of the input
* waveforms, growing geometrically (ngspice's own step growth after an edge ends in "timestep
* too small" with this model), and fine steps from the measured edge on.
.include "{{model_card}}"
* klu: the default sparse solver pivots badly on extracted flops (NaN op). method: trap first
* (only node voltages are measured), gear where trap stops (see src/timing/delay.rs).
.options klu method={{method}}
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}
.temp {{temp}}

{{subckts}}
VDD vdd 0 PWL(0 0 {{t_powerup}} {{vdd}})
{{sources}}
{{breakpoints}}
{{instances}}
{{load_caps}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
set wr_singlescale
set wr_vecnames
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata timing_delay.txt {{vectors}}
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
