#!/usr/bin/env tclsh
# ==============================================================================
# sequencer.tcl    sequencer testbench on the RTL and the gates
# ==============================================================================

set root [pwd]
set sim [file join $root build sim]
file mkdir $sim
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set netlists [list \
    rtl  [list -DTRAINING [file join $root rtl sequencer.sv]] \
    gate [list -DFUNCTIONAL -DUNIT_DELAY=#1 [file join $cells primitives.v] \
              [file join $cells sky130_fd_sc_hd.v] [file join $root build synth sequencer.v]]]

# A netlist whose bench does not finish with its totals counts every check as
# failed, so a crash never reads as a pass.
set status 0
foreach {name sources} $netlists {
    set binary [file join $sim sequencer_$name]
    catch {
        exec iverilog -g2012 -o $binary {*}$sources [file join $root tests sequencer_tb.sv] 2>@1
        exec vvp -n $binary 2>@1
    } output
    puts $output
    if {[regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]
            && [regexp -line {^unknown outputs: (\d+)$} $output -> unknown]} {
        puts "${name}_failures = $failed"
        puts "${name}_unknown_outputs = $unknown"
    } else {
        puts stderr "sequencer: the $name bench ended without its totals"
        set status 1
    }
}
exit $status
