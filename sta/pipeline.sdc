# Constraints of yosys/pipeline.v once mapped (sta/mapped.tcl, read_sdc), in the library's units
# (time_unit 1ps). tests/spec.rs holds these values to the spec.
create_clock -name clk -period 500 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
