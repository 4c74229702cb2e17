* jleak stack settled hold: {{title}}
*
* The circuit of stack_op.sp (same nodes, sources and sign conventions), held at its DC levels
* for {{tstop}} s after its operating point, with every current and internal node time-averaged
* (meas AVG, which integrates over ngspice's own time points) over the last half of the hold.
* Used where ngspice reached the operating point only through its "transient op": that result
* is the last point of a 10 us transient whose internal nodes still move by about 0.1 mV from
* step to step, and the gate branches then carry the displacement current of those moves
* (pmos_rvt SS [off,off,off,on] at 0 C: -4.9e-14 A on a gate whose DC current is -7.7e-15 A).
* The average of a displacement current is the capacitance times the net voltage change over
* the window divided by its length: negligible over half a microsecond.
* method=gear: trapezoidal integration rings on source branch currents.
.include "{{model_card}}"
.options {{solver_options}}
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}

VRAIL raild 0 {{v_drain_rail}}
VxD raild x{{n}} 0
VxS 0 x0 0
VxB 0 bulk 0
{{gate_sources}}
{{devices}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
set wr_singlescale
set wr_vecnames
option temp={{temp}}
tran {{tstep}} {{tstop}}
{{measures}}
wrdata settled.txt {{names}}
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
