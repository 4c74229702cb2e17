# Reads every Liberty file named in $env(JLEAK_LIBS) (a Tcl list) into OpenSTA and fails on any
# Warning or Error line.  Run as:
#   JLEAK_LIBS="a.lib b.lib" sta -no_init -no_splash -exit sta/read_liberty.tcl
# Exit codes: 0 clean, 2 no files given, 3 a Warning/Error was printed, 4 read_liberty raised.
# Each file is read on its own line of output ("read_liberty: <file>: ok|FAIL"), and the captured
# tool output of a failing file is printed, so the caller sees exactly what sta said.
# The per-cell files and the merged file share a `library()` name, so reading them into one
# session would itself raise Warning 1140 ("library ... already exists"); the caller therefore runs
# one sta process per file, or passes files with distinct library names.

if {![info exists env(JLEAK_LIBS)] || [llength $env(JLEAK_LIBS)] == 0} {
  puts "read_liberty.tcl: set JLEAK_LIBS to a Tcl list of Liberty files"
  exit 2
}

set status 0
foreach lib $env(JLEAK_LIBS) {
  sta::redirect_string_begin
  set rc [catch {read_liberty $lib} err]
  set out [sta::redirect_string_end]
  set bad [regexp -all -line -inline {^(Warning|Error).*$} $out]
  if {$rc != 0} {
    puts "read_liberty: $lib: FAIL (raised: $err)"
    puts $out
    set status 4
  } elseif {[llength $bad] > 0} {
    puts "read_liberty: $lib: FAIL"
    puts $out
    if {$status == 0} { set status 3 }
  } else {
    set n [llength [get_lib_cells -quiet */*]]
    puts "read_liberty: $lib: ok"
  }
}
exit $status
