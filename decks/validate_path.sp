* jleak validate, whole timed path: {{title}}
*
* The design's cells, each from the kit's extracted netlist, instanced as in the Verilog
* ({{design}}), with the SPEF's net capacitances to ground on the nets (its 5 ohm per load pin
* is left out: RC under 0.01 ps) and the output port's load; VSS is ngspice's ground. The
* supply and en reach their levels at {{t_ramp}}; se stays low. clk rises at {{edges}}
* ({{period}} period, half high), d changes at every falling clk edge (0, 1, 0, 1 captured at
* the four rising edges); every clk and d edge has the library's input shape (its driver
* waveform, else a linear ramp) at input transition {{slew}} (the STA's input transition).
* Measured: each rising clk edge's input-threshold crossing and the listed pins' output-
* threshold crossings after it.
.include "{{model_card}}"
.options klu method=gear abstol=1e-10
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}
.temp {{temp}}

{{subckts}}
VDD vdd 0 PWL(0 0 {{t_ramp}} {{vdd}})
{{sources}}
{{instances}}
{{caps}}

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
