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

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# Stage A is used in cycles 1, 3, 5, 7 and 9 and stage B in cycles 2, 4, 6 and
# 8, so their input-referred offsets reach the converter's input with the
# weights 1 + 1/4 + ... + 1/256 and 1/2 + 1/8 + ... + 1/128.

# The stage offsets are read in the second frame, after eight clocks. With
# four, the offsets of a sample moved by up to 0.1 mV against eight, while
# eight and twelve agree within 0.01 mV. The step frame, whose difference to
# the zero frame only sets the gains, goes first.
set first    6
set step     0.04
set weight_a [expr {1 + 1 / 4.0 + 1 / 16.0 + 1 / 64.0 + 1 / 256.0}]
set weight_b [expr {1 / 2.0 + 1 / 8.0 + 1 / 32.0 + 1 / 128.0}]

# ------------------------------------------------------------------------------
# Two short frames with bench-driven controls
# ------------------------------------------------------------------------------
# Each frame tracks its input, then stage A amplifies once (clk high) into
# stage B, which amplifies once (clk low). The first frame starts at clock
# edge `first` with `step`, which keeps both residues inside the zero
# sub-range, and the second two periods later with 0 V. Each control moves a
# quarter period away from the clock edges, on the side that the sequencer
# would move it.

proc edge {cycles} {
    global first period
    return [expr {($first + $cycles) * $period}]
}
set controls [list \
    a_en [list {0 0} [list [edge 0.75] 1] [list [edge 1.75] 0] [list [edge 2.75] 1] [list [edge 3.75] 0]] \
    b_en [list {0 0} [list [edge 1.25] 1] [list [edge 2.25] 0] [list [edge 3.25] 1]] \
    trk  [list {0 1} [list [edge 1.25] 0] [list [edge 2.25] 1] [list [edge 3.25] 0]] \
    trkb [list {0 0} [list [edge 1.25] 1] [list [edge 2.25] 0] [list [edge 3.25] 1]] \
    fin  {{0 0}}]
set input [decks::staircase [list [list 0 $step] [list [edge 2.0] 0.0]]]

# Each amplify phase is read 1 ns before it ends
set reads [list \
    step A [expr {[edge 1.5] - 1e-9}] \
    step B [expr {[edge 2.0] - 1e-9}] \
    zero A [expr {[edge 3.5] - 1e-9}] \
    zero B [expr {[edge 4.0] - 1e-9}]]
set stop [expr {[edge 4.0] + 2e-9}]

set deck [file join $work offset.sp]
set channel [open $deck w]
puts $channel "* offset at 0 V, analog path with bench-driven controls"
puts $channel [decks::includes {spice/mdac_stage.spice spice/frontend.spice spice/clkgen.spice}]
puts $channel [decks::sources $vdd $vddd]
puts $channel [decks::input $input]
foreach {name changes} $controls {
    puts $channel [decks::control $name $vddd $changes]
}
puts $channel [decks::analog_path]
set probes {v(aoutp) v(aoutn) v(boutp) v(boutn) v(hia) v(loa) v(hib) v(lob)}
puts $channel [decks::transient $stop $probes offset.txt klu]
close $channel

if {[catch {jobs::run [list $deck] 1} cpu]} {
    puts stderr $cpu
    exit 1
}

# ------------------------------------------------------------------------------
# Residues
# ------------------------------------------------------------------------------
# A decision other than 0 in either frame would put a DAC step into the
# residue, so it fails the run.

set table [waveform::read_table [file join $work offset.txt]]
foreach {frame stage time} $reads {
    set side [string tolower $stage]
    lassign [waveform::sample $table v_${side}outp [list $time]] plus
    lassign [waveform::sample $table v_${side}outn [list $time]] minus
    lassign [waveform::sample $table v_hi$side [list $time]] hi
    lassign [waveform::sample $table v_lo$side [list $time]] lo
    if {$hi > $vddd / 2 || $lo > $vddd / 2} {
        puts stderr "offset: stage $stage decided hi $hi, lo $lo in the $frame frame"
        exit 1
    }
    set residue($frame,$stage) [expr {$plus - $minus}]
    puts [format "%s frame, stage %s: residue %+.6f V" $frame $stage $residue($frame,$stage)]
}

# ------------------------------------------------------------------------------
# Stage gains and offsets
# ------------------------------------------------------------------------------
# r1 = GA (v + dA) and r2 = GB (r1 + dB), so the step gives both gains and
# the zero frame both input-referred offsets.

set gain_a [expr {($residue(step,A) - $residue(zero,A)) / $step}]
set gain_b [expr {($residue(step,B) - $residue(zero,B)) / ($residue(step,A) - $residue(zero,A))}]
set offset_a [expr {$residue(zero,A) / $gain_a}]
set offset_b [expr {$residue(zero,B) / $gain_b - $residue(zero,A)}]
set offset [expr {$weight_a * $offset_a + $weight_b * $offset_b}]

puts [format "stage_gain_a = %.5f" $gain_a]
puts [format "stage_gain_b = %.5f" $gain_b]
puts [format "stage_offset_a_mv = %.4f" [expr {1e3 * $offset_a}]]
puts [format "stage_offset_b_mv = %.4f" [expr {1e3 * $offset_b}]]
puts [format "offset_mv = %.4f" [expr {1e3 * $offset}]]
puts [format "cpu_seconds = %.1f" [jobs::total $cpu]]
