# Times sta/path_design.v with a written library and the design's SPEF, writes its SDF with
# write_sdf and reads it back; prints the arrivals the timing validation compares with ngspice.
#
#   JLEAK_LIB=<lib> JLEAK_SDF=<out.sdf> JLEAK_PATH_SDC=<sta/path_design.sdc> \
#   JLEAK_SPEF=<the corner's SPEF> sta -no_init -no_splash -exit sta/path.tcl
#
# The constraints (clock period, propagated clock through the ICG, input transition, input and
# output delays, output load) are the SDC's, in the library's units; the ngspice replay reads
# the same file (src/validate/sdc.rs).
# Output lines:
#   ARRIVAL <stage> <pin> <rise|fall> <time>   stage: spef (Liberty + SPEF) or sdf (after
#                                              read_sdf of the SDF just written)
#   WARNINGS <count>                           Warning/Error lines from every command
# Exit codes: 0 clean, 2 a variable missing, 3 a Warning or Error was printed, 4 a command raised.

set here [file dirname [file normalize [info script]]]
foreach v {JLEAK_LIB JLEAK_SDF JLEAK_PATH_SDC JLEAK_SPEF} {
  if {![info exists env($v)]} { puts "path.tcl: set $v"; exit 2 }
}
set pins {ff1/QN ff2/D ff2/CLK ff2/QN}
set warnings 0

proc quiet {script} {
  global warnings
  sta::redirect_string_begin
  set rc [catch {uplevel 1 $script} err]
  set out [sta::redirect_string_end]
  puts -nonewline $out
  incr warnings [llength [regexp -all -line -inline {^(?:Warning|Error).*$} $out]]
  if {$rc != 0} { puts "path.tcl: $err"; puts "WARNINGS $warnings"; exit 4 }
}

proc arrivals {stage} {
  global pins
  foreach p $pins {
    foreach {dir prop} {rise arrival_max_rise fall arrival_max_fall} {
      puts "ARRIVAL $stage $p $dir [get_property [get_pins $p] $prop]"
    }
  }
}

quiet {
  read_liberty $env(JLEAK_LIB)
  read_verilog $here/path_design.v
  link_design path_design
  read_sdc $env(JLEAK_PATH_SDC)
  read_spef $env(JLEAK_SPEF)
}
quiet { report_checks -path_delay max -digits 3 -fields {slew cap} }
quiet { arrivals spef }
quiet { write_sdf -digits 4 $env(JLEAK_SDF) }
quiet { read_sdf $env(JLEAK_SDF) }
# a report first: the latch's time borrowing is searched by report_checks, and the arrival
# properties read before it miss the path through the latch's D
quiet { report_checks -path_delay max -digits 3 }
quiet { arrivals sdf }
puts "WARNINGS $warnings"
if {$warnings > 0} { exit 3 }
exit 0
