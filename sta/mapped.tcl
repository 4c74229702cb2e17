# Times a netlist mapped by yosys/map_timing.ys with the written library and the kit's
# combinational libraries; fails on any Warning or Error. The kit's SIMPLE library draws
# Warning 1212 ("timing group from output port", on its multi-output cells) and is read with
# that message suppressed, as ORFS does for ASAP7; the written library is read strictly.
#   JLEAK_LIB=<written.lib> JLEAK_KIT_LIBS="<kit INVBUF> <kit SIMPLE>" JLEAK_NETLIST=<mapped.v> JLEAK_TOP=pipeline \
#   JLEAK_SDC=<sta/pipeline.sdc> sta -no_init -no_splash -exit sta/mapped.tcl
# Prints the worst setup path (report_checks) and `WORST_SLACK <slack>`, then
# `WARNINGS <count>`. Exit codes: 0 clean, 2 a variable missing, 3 a Warning or Error, 4 a
# command raised.
foreach v {JLEAK_LIB JLEAK_KIT_LIBS JLEAK_NETLIST JLEAK_TOP JLEAK_SDC} {
  if {![info exists env($v)]} { puts "mapped.tcl: set $v"; exit 2 }
}
sta::redirect_string_begin
set rc [catch {
  read_liberty $env(JLEAK_LIB)
  suppress_msg 1212
  foreach lib $env(JLEAK_KIT_LIBS) { read_liberty $lib }
  unsuppress_msg 1212
  read_verilog $env(JLEAK_NETLIST)
  link_design $env(JLEAK_TOP)
  read_sdc $env(JLEAK_SDC)
  report_checks -path_delay max -digits 3 -fields {slew cap}
  puts "WORST_SLACK [sta::format_time [sta::worst_slack_cmd max] 3]"
} err]
set out [sta::redirect_string_end]
puts -nonewline $out
set warnings [llength [regexp -all -line -inline {^(?:Warning|Error).*$} $out]]
puts "WARNINGS $warnings"
if {$rc != 0} { puts "mapped.tcl: $err"; exit 4 }
if {$warnings > 0} { exit 3 }
exit 0
