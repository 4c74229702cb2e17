* jleak stack operating point: {{title}}
*
* A series stack of {{n}} {{model}} devices. Device k has its source on node x<k> and its
* drain on node x<k+1>; device 0 touches the source rail, device {{n}}-1 the drain rail.
* Potentials are shifted so that the SOURCE rail sits at ngspice's ground (0 V): the drain
* rail is at {{v_drain_rail}} V, the bulk at the source rail. For pmos every potential is
* negated (source rail = VDD at 0 V, drain rail = VSS at -VDD), which is the same circuit.
* Branch currents of sources whose nodes sit at 0 V are read without the quantisation that
* ngspice shows at large absolute potentials.
*
* Measurement sources run from the rail/driver (+) into the device terminals (-): a positive
* branch current flows INTO the stack. Gate drivers VG<k> are plain sources (+ at the gate):
* the current into gate k is -i(VG<k>).
.include "{{model_card}}"
* gmin=1e-18: the default 1e-12 S from every node to ground shunts pA at the 0.7 V rail and
* moved the supply current of a 3-stack by 12 %; itl1=5000 lets the op converge at 1 fA abstol;
* solver_options: abstol, reltol and gmin, tightest first (a failed op is retried with the next setting).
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
foreach t {{temps}}
  option temp=$t
  op
  wrdata op_{$t}.txt {{vectors}}
  destroy all
end
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
