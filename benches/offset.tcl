#!/usr/bin/env tclsh
# ==============================================================================
# offset.tcl    input-referred offset of the analog path at 0 V
# ==============================================================================

set root [pwd]
foreach file {waveform jobs decks} {
    source [file join $root measure $file.tcl]
}
decks::require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDD}
set work   $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set vddd   $env(SIGNOFF_VDDD)
set period $decks::period
set vref   [expr {$decks::vref_p - $decks::vref_n}]

# ------------------------------------------------------------------------------
# One frame with bench-driven controls
# ------------------------------------------------------------------------------
# The frame starts at clock edge `first` (c0). Each control moves a quarter
# period away from the clock edges, on the side that the sequencer would move
# it: a_en and trk while clk is high before a low half, b_en and fin while clk
# is low before a high half.

set first 4
proc edge {cycles} {
    global first period
    return [expr {($first + $cycles) * $period}]
}
set controls [list \
    a_en [list {0 0} [list [edge 0.75] 1] [list [edge 5.75] 0]] \
    b_en [list {0 0} [list [edge 1.25] 1] [list [edge 6.25] 0]] \
    trk  [list {0 1} [list [edge 1.25] 0]] \
    trkb [list {0 0} [list [edge 1.25] 1]] \
    fin  [list {0 0} [list [edge 4.75] 1] [list [edge 6.25] 0]]]

# Cycle k ends its amplify phase 1 ns before this time: A in c1.1 to c5.1
# (odd k), B in c1.2 to c4.2 (even k).
set reads {}
for {set k 1} {$k <= 9} {incr k} {
    set cycle [expr {($k + 1) / 2}]
    if {$k % 2} {
        lappend reads [list $k A [expr {[edge [expr {$cycle + 0.5}]] - 1e-9}]]
    } else {
        lappend reads [list $k B [expr {[edge [expr {$cycle + 1.0}]] - 1e-9}]]
    }
}
set stop [expr {[lindex $reads end 2] + 2e-9}]

set deck [file join $work offset.sp]
set channel [open $deck w]
puts $channel "* offset at 0 V, analog path with bench-driven controls"
puts $channel [decks::includes {spice/mdac_core.spice spice/mdac_stage.spice spice/frontend.spice spice/clkgen.spice}]
puts $channel [decks::sources $vdd $vddd]
puts $channel [decks::input {{0 0.0}}]
foreach {name changes} $controls {
    puts $channel [decks::control $name $vddd $changes]
}
puts $channel [decks::analog_path]
set probes {v(aoutp) v(aoutn) v(boutp) v(boutn) v(hia) v(loa) v(hib) v(lob)}
puts $channel [decks::transient $stop $probes offset.txt]
close $channel

if {[catch {jobs::run [list $deck] 1} message]} {
    puts stderr $message
    exit 1
}

# ------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------
# With gain 2 taken as exact, v = sum of d_k vref / 2^k plus r9 / 2^9. Each
# stage offset is referred to its own input from its first cycle.

set table [waveform::read_table [file join $work offset.txt]]
set estimate 0.0
set previous 0.0
foreach read $reads {
    lassign $read k stage time
    set side [string tolower $stage]
    lassign [waveform::sample $table v_${side}outp [list $time]] plus
    lassign [waveform::sample $table v_${side}outn [list $time]] minus
    lassign [waveform::sample $table v_hi$side [list $time]] hi
    lassign [waveform::sample $table v_lo$side [list $time]] lo
    if {$hi > $vddd / 2 && $lo > $vddd / 2} {
        puts stderr "offset: stage $stage decided hi and lo in cycle $k"
        exit 1
    }
    set d [expr {($hi > $vddd / 2) - ($lo > $vddd / 2)}]
    set residue [expr {$plus - $minus}]
    set estimate [expr {$estimate + $d * $vref / pow(2, $k)}]
    if {$k <= 2} {
        set stage_offset [expr {($residue - 2 * $previous + $d * $vref) / 2}]
        puts [format "stage_offset_%s_mv = %.3f" $side [expr {1e3 * $stage_offset}]]
    }
    puts [format "cycle %d on %s: d %+d, residue %+.5f V" $k $stage $d $residue]
    set previous $residue
}
set estimate [expr {$estimate + $previous / pow(2, 9)}]
puts [format "offset_mv = %.4f" [expr {1e3 * $estimate}]]
