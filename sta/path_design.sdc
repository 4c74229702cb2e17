# Constraints of the timed path design (sta/path_design.v), in the library's units (time_unit
# 1ps, capacitive_load_unit 1ff). Read by OpenSTA (sta/path.tcl, read_sdc) and by the ngspice
# replay of the same design (src/validate/sdc.rs); tests/spec.rs holds these values to the spec.
create_clock -name clk -period 1000 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 20 [all_inputs]
set_input_delay 0 -clock clk [get_ports {d en se}]
set_output_delay 0 -clock clk [get_ports q]
set_load 2 [get_ports q]
