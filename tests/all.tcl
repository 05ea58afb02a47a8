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
# The bench counts its own checks. Each netlist counts here as one test, passed
# only if the bench reports no failed check and no unknown output.

set sim [file join $root build sim]
file mkdir $sim
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set netlists [list \
    rtl  [list [file join $root rtl sequencer.sv]] \
    gate [list -DFUNCTIONAL -DUNIT_DELAY=#1 [file join $cells primitives.v] \
              [file join $cells sky130_fd_sc_hd.v] [file join $root build synth sequencer.v]]]

foreach {name sources} $netlists {
    set binary [file join $sim sequencer_$name]
    set status [catch {
        exec iverilog -g2012 -o $binary {*}$sources [file join $here sequencer_tb.sv] 2>@1
        exec vvp -n $binary 2>@1
    } output]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\d+) passed, (\d+) failed$} $line]} {
            puts "sequencer_tb $name checks: $line"
        } else {
            puts $line
        }
    }
    if {$status == 0 && [regexp -line {^(\d+) passed, 0 failed$} $output] \
            && [regexp -line {^unknown outputs: 0$} $output]} {
        incr passed
    } else {
        puts "sequencer_tb $name: failed"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
