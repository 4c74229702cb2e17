# Leakage of sta/seq_design.v under forced logic values (Recipe A of
# ../shared/notes/opensta-yosys-liberty.md): every input port and every sequential output pin
# is set with set_case_analysis, so each instance evaluates exactly one `when` of its library.
#
#   JLEAK_LIB=<merged .lib> JLEAK_CASES=<cases.tcl> sta -no_init -no_splash -exit sta/power.tcl
#
# <cases.tcl> must set the Tcl array `case`, keyed by port name (`ff_h_d`) or instance pin
# (`ff_h/QN`), to 0 or 1; a test writes it for the assignment it checks.  The script refuses
# (exit 5) an assignment that leaves an input port or an instance output pin unforced, prints
# READ_WARNINGS <count of Warning/Error lines from reading>, the text reports
# (`report_power -instances [get_cells *] -digits 7` and `report_power -digits 7`), and the same
# in JSON with 9 digits between the marker lines JSON_INSTANCES_BEGIN/END (a list of
# {name, internal, switching, leakage, total} in W) and JSON_TOTAL_BEGIN/END (groups and "Total").

set here [file dirname [file normalize [info script]]]
foreach v {JLEAK_LIB JLEAK_CASES} {
  if {![info exists env($v)]} { puts "power.tcl: set $v"; exit 2 }
}
set design [expr {[info exists env(JLEAK_DESIGN)] ? $env(JLEAK_DESIGN) : "$here/seq_design.v"}]

sta::redirect_string_begin
set rc [catch {
  read_liberty $env(JLEAK_LIB)
  read_verilog $design
  link_design seq_design
} err]
set out [sta::redirect_string_end]
puts -nonewline $out
if {$rc != 0} { puts "power.tcl: reading failed: $err"; exit 4 }
# Warnings while reading are reported (READ_WARNINGS n) but do not stop the run, so the caller
# can both check the sums and fail on the warnings; sta/read_liberty.tcl is the strict reader.
puts "READ_WARNINGS [llength [regexp -all -line -inline {^(?:Warning|Error).*$} $out]]"

source $env(JLEAK_CASES)

set missing {}
foreach p [get_ports -quiet *] {
  if {[get_property $p direction] eq "input" && ![info exists case([get_full_name $p])]} {
    lappend missing [get_full_name $p]
  }
}
foreach p [get_pins -quiet */*] {
  if {[get_property $p direction] eq "output" && ![info exists case([get_full_name $p])]} {
    lappend missing [get_full_name $p]
  }
}
if {[llength $missing] > 0} { puts "power.tcl: not forced: $missing"; exit 5 }

sta::redirect_string_begin
set rc [catch {
  foreach name [lsort [array names case]] {
    if {[string first / $name] >= 0} {
      set_case_analysis $case($name) [get_pins $name]
    } else {
      set_case_analysis $case($name) [get_ports $name]
    }
  }
} err]
set out [sta::redirect_string_end]
puts -nonewline $out
if {$rc != 0} { puts "power.tcl: set_case_analysis failed: $err"; exit 4 }
if {[regexp -line {^(Warning|Error)} $out]} { puts "power.tcl: warnings from set_case_analysis"; exit 3 }

report_power -instances [get_cells *] -digits 7
report_power -digits 7

sta::redirect_string_begin
report_power -instances [get_cells *] -format json -digits 9
set js [sta::redirect_string_end]
puts "JSON_INSTANCES_BEGIN"
puts $js
puts "JSON_INSTANCES_END"
sta::redirect_string_begin
report_power -format json -digits 9
set js [sta::redirect_string_end]
puts "JSON_TOTAL_BEGIN"
puts $js
puts "JSON_TOTAL_END"
exit 0
