* jleak solver device tables: {{title}}
* One deck per flavour, corner and temperature.
*
* Terminal currents of nmos or pmos devices (l={{l}}, nfin={{nfin}}) over gate, source and
* drain voltages relative to the bulk, for the own transient solver (src/solver/table.rs).
* One device per drain-source voltage ({{nvds}} in this deck, `N{n|p}<k>`): every device
* shares the gate node, the source node and the bulk (ground) and has its own drain source,
* set to the source voltage plus {{vds_list}} V for every source voltage, but never above
* {{vmax}} V (biases beyond it are not used; their table entries are extrapolated). Every node
* is driven, so the devices do not interact, and one operating point gives a whole Vds row.
* The sweep below is written out by src/solver/table.rs; the pmos sources are reversed, so its
* nodes sit at the negated voltages (nmos-equivalent biases) with the same values.
*
* Currents are the model's own operating-point variables (ids: channel; ideff, iseff,
* igtot: drain, source and gate terminal currents), not source branch currents, which are
* quantised at large node potentials. Every terminal is driven, so gmin shunts no device
* current: the operating-point variables agreed to all 7 printed digits with gmin 1e-18,
* 1e-15 and 1e-12 S (nmos_rvt, TT, 25 and -40 C). The default 1e-12 S is kept: with 1e-18 or
* 1e-15 S some operating points at -40 C stepped for minutes (ill-conditioned internal nodes).
*
* Each device's fifth terminal, the thermal node, is grounded: the cards have shmod=0, so
* the node is otherwise held by gmin alone, and with 56 devices the operating point failed
* ("singular matrix: check nodes np20#t"), or stepped for minutes, at several biases. Grounded,
* the currents are the same to 7 digits where both converge.
*
* klu, and a few devices per deck: with all 56 devices (both types, every Vds) in one deck,
* operating points fell into gmin, source and transient stepping (minutes each; at -40 C,
* Vs = 0.425 V, Vg = 0.475 V even from a cold start) where each device alone converged at
* once. KLU fixed that point but not others (75 C, Vs = 0.425 V, Vg = 0.225 V: 14 nmos failed
* together, 6 and 8 of them each converged); seven devices per deck converged everywhere tried
* and run about 15 times faster per device.
*
* The gate sweeps up and down in turn (a snake): jumping from Vg = 0.9 V back to -0.1 V sent
* about one operating point in eight at -40 C into gmin and source stepping. Drains held at a
* fixed Vds above the source reached 1.85 V, where operating points stepped for minutes.
.include "{{model_card}}"
.options klu
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}

VGN gn 0 0
VSN sn 0 0
VGP 0 gp 0
VSP 0 sp 0
{{devices}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
set wr_singlescale
set appendwrite
option temp={{temp}}
set wr_vecnames
{{sweep}}
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
