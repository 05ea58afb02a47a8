# ==============================================================================
# all.tcl    runs the Tcl tests and the sequencer testbench
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0

# ------------------------------------------------------------------------------
# Tcl measurement tests
# ------------------------------------------------------------------------------

foreach file [lsort [glob -directory $here *.test]] {
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no totals line, counted as a failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

# ------------------------------------------------------------------------------
# Sequencer testbench in Icarus
# ------------------------------------------------------------------------------
# The bench counts its own checks. Each netlist counts here as one test,
# passed only with no failed check and no unknown output.

set status [catch {exec tclsh [file join $root benches sequencer.tcl] 2>@1} output]
puts $output
foreach name {rtl gate} {
    if {$status == 0 && [regexp -line "^${name}_failures = 0$" $output]
            && [regexp -line "^${name}_unknown_outputs = 0$" $output]} {
        incr passed
    } else {
        puts "sequencer_tb $name: failed"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
