# ==============================================================================
# all.tcl    runs every Tcl test file and prints the totals
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set passed 0
set failed 0
set skipped 0
foreach file [lsort [glob -directory [file dirname [info script]] *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no totals line, counted as a failure"
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0}]
