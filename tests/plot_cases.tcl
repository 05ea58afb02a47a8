# ==============================================================================
# plot_cases.tcl    made-up inputs for the datasheet plot generators
# ==============================================================================
# Writes tests/cases/inl_made_up.dat, spectrum_made_up.dat and
# residue_made_up.dat in the formats that the model bench writes. The shapes
# are arbitrary: they exist only to exercise the plot scripts.

set cases [file join [file dirname [file normalize [info script]]] cases]
set pi [expr {acos(-1)}]

proc open_case {name generator_note} {
    global cases
    set channel [open [file join $cases $name] w]
    puts $channel "# made-up test input for $generator_note, not bench data"
    puts $channel "# written by tests/plot_cases.tcl"
    return $channel
}

# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------

set channel [open_case inl_made_up.dat doc/plots/inl.gp]
set inl 0.0
for {set code 0} {$code < 1024} {incr code} {
    set dnl [expr {0.12 * sin(0.7 * $code) + ($code % 128 == 64 ? 0.3 : 0.0)}]
    set inl [expr {0.35 * sin(2 * $pi * $code / 1024.0) + 0.05 * sin(0.7 * $code)}]
    puts $channel [format "%d %.4f %.4f" $code $dnl $inl]
}
close $channel

# ------------------------------------------------------------------------------
# Spectrum of a near-Nyquist tone
# ------------------------------------------------------------------------------

set channel [open_case spectrum_made_up.dat doc/plots/spectrum.gp]
set points 1024
set rate 1.0e6
set tone 483
set harmonics [dict create $tone -1.0 [expr {$points - 2 * $tone}] -78.0 [expr {3 * $tone - $points}] -81.0]
for {set bin 0} {$bin <= $points / 2} {incr bin} {
    set power [expr {-98.0 + 4.0 * sin(1.3 * $bin) * cos(0.37 * $bin)}]
    if {[dict exists $harmonics $bin]} {
        set power [dict get $harmonics $bin]
    }
    puts $channel [format "%.1f %.2f" [expr {$bin * $rate / $points}] $power]
}
close $channel

# ------------------------------------------------------------------------------
# Stage residue at 64 points
# ------------------------------------------------------------------------------

set channel [open_case residue_made_up.dat doc/plots/residue.gp]
for {set index 0} {$index < 64} {incr index} {
    set input [expr {-590.0 + $index * 1180.0 / 63}]
    set decision [expr {$input > 150 ? 1 : ($input < -150 ? -1 : 0)}]
    set ideal [expr {2.0 * ($input - $decision * 300.0)}]
    set transistor [expr {$ideal - 2.0e-9 * pow($ideal, 3) + 0.8}]
    set model [expr {$ideal - 1.8e-9 * pow($ideal, 3) + 0.5}]
    puts $channel [format "%.2f %.3f %.3f" $input $transistor $model]
}
close $channel
