#!/usr/bin/env tclsh
# ==============================================================================
# logic.tcl    calibration unit and sequencer testbench in Icarus
# ==============================================================================

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set run $env(SIGNOFF_DIR)
} else {
    set run [file join $root build logic]
}
file mkdir $run
set binary [file join $run cal_unit_tb]
set sources [list rtl/sequencer.sv rtl/cal_unit.sv tests/cal_unit_tb.sv]

# A bench that does not finish with its totals counts as failed, so a crash
# or a time-out never reads as a pass.
catch {
    exec iverilog -g2012 -o $binary {*}$sources 2>@1
    exec vvp -n $binary 2>@1
} output
puts $output

if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]
        || ![regexp -line {^unknown outputs: (\d+)$} $output -> unknown]} {
    puts stderr "logic: the bench ended without its totals"
    exit 1
}

puts "failures = $failed"
puts "unknown_outputs = $unknown"
foreach case {ideal uneven noisy short} {
    if {[regexp -line "^evaluations $case: (\\d+)" $output -> count]} {
        puts "evaluations_$case = $count"
    }
}
if {[regexp -line {^uneven stages after calibration: end-point INL ([0-9.]+) LSB} $output -> inl]} {
    puts "inl_uneven_lsb = $inl"
}
exit 0
