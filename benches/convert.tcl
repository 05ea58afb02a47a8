#!/usr/bin/env tclsh
# ==============================================================================
# convert.tcl    stage pattern and whole-converter conversion bench
# ==============================================================================

set root [pwd]
foreach file {recovery waveform jobs decks} {
    source [file join $root measure $file.tcl]
}
decks::require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDD}
set work    $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set vddd    $env(SIGNOFF_VDDD)
set period  $decks::period
set started [clock milliseconds]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# Every run pays for its own settling clocks, or its own reset and start, so
# the stage pattern takes two runs and the conversions four levels a run.
# Ten settling clocks, because after six the first input of a run still
# carried the output common mode's start.
set settle_clocks  10
set stage_points   64
set stage_runs     2
set levels_per_run 4
set parallel       [expr {[info exists env(SPIPWL_JOBS)] ? $env(SPIPWL_JOBS) : 4}]
set levels {}
for {set k 0} {$k < 8} {incr k} {
    lappend levels [expr {-0.55 + $k * 1.1 / 7.0}]
}
set leaf_spice {spice/mdac_stage.spice spice/frontend.spice spice/clkgen.spice}

# The conversions run the synthesised sequencer in Icarus through d_cosim,
# because the codes do not depend on its transistors and the gate netlist is
# about 60 % of a whole-converter run in ngspice. SPIPWL_SEQUENCER=transistor
# runs its kit-cell netlist instead, for the comparison of raw codes.
set sequencer [expr {[info exists env(SPIPWL_SEQUENCER)] ? $env(SPIPWL_SEQUENCER) : "cosim"}]
switch -- $sequencer {
    cosim {
        set vvp [file join $root build cosim sequencer.vvp]
        if {![file exists $vvp]} {
            puts stderr "convert: $vvp is missing, run make cosim"
            exit 1
        }
        # ngspice lowercases the whole model line, sim_args included, so the
        # compiled netlist is copied beside the conversion folders and named
        # by a lowercase path from them, where the runner starts ngspice.
        file copy -force $vvp [file join $work sequencer.vvp]
        set sequencer_spice [file join $work sequencer_cosim.spice]
        set channel [open $sequencer_spice w]
        puts $channel "* sequencer gate netlist in Icarus through d_cosim"
        puts $channel [decks::sequencer_cosim ../sequencer.vvp $vddd]
        close $channel
    }
    transistor {
        set sequencer_spice build/netlist/sequencer.spice
    }
    default {
        puts stderr "convert: SPIPWL_SEQUENCER is '$sequencer', not cosim or transistor"
        exit 1
    }
}
puts "sequencer: $sequencer"

# ------------------------------------------------------------------------------
# Stage pattern
# ------------------------------------------------------------------------------
# Stage A amplifies while clk is high, into stage B sampling, with the front
# end tracking the bench input. Each input is held through one sampling phase,
# and the residue is read 1 ns before the amplify phase ends.

set stage_inputs {}
for {set k 0} {$k < $stage_points} {incr k} {
    lappend stage_inputs [expr {-0.6 + ($k + 0.5) * 1.2 / $stage_points}]
}
set per_run [expr {$stage_points / $stage_runs}]
set stage_decks {}
set stage_reads {}
for {set run 0} {$run < $stage_runs} {incr run} {
    set inputs [lrange $stage_inputs [expr {$run * $per_run}] [expr {($run + 1) * $per_run - 1}]]
    set changes {}
    set reads {}
    set k 0
    foreach volts $inputs {
        set cycle [expr {$settle_clocks + $k}]
        lappend changes [list [expr {($cycle + 0.25) * $period}] $volts]
        lappend reads [list [expr {($cycle + 1.5) * $period - 1e-9}] $volts]
        incr k
    }
    set stop [expr {[lindex $reads end 0] + 2e-9}]
    set folder [file join $work stage$run]
    file mkdir $folder
    set deck [file join $folder stage.sp]
    set channel [open $deck w]
    puts $channel "* stage pattern, run $run"
    puts $channel [decks::includes $leaf_spice]
    puts $channel [decks::sources $vdd $vddd]
    puts $channel [decks::input [decks::staircase $changes]]
    puts $channel [decks::control a_en $vddd {{0 1}}]
    puts $channel [decks::control b_en $vddd {{0 1}}]
    puts $channel [decks::control trk  $vddd {{0 1}}]
    puts $channel [decks::control trkb $vddd {{0 0}}]
    puts $channel [decks::control fin  $vddd {{0 0}}]
    puts $channel [decks::analog_path]
    puts $channel [decks::transient $stop {v(aoutp) v(aoutn) v(hia) v(loa)} stage.txt klu]
    close $channel
    lappend stage_decks $deck
    lappend stage_reads [list [file join $folder stage.txt] $reads]
}

# ------------------------------------------------------------------------------
# Conversions from start
# ------------------------------------------------------------------------------
# Each run resets the converter, raises start and converts its levels back to
# back. The input moves to the next level in c3 of the conversion before, while
# the front end is off, and the waveform shows whether it was.

set reset_end  0.3e-6
set start_time 0.5e-6
set frame      [expr {7 * $period}]
set raws {}
for {set bit 18} {$bit >= 0} {incr bit -1} {
    lappend raws raw$bit
}
set probes [concat {v(raw_done) v(xadc.track)} [lmap name $raws {format "v($name)"}] \
    {i(vdda_src) i(vrefp_src) i(vrefn_src)}]
set convert_runs {}
set convert_decks {}
for {set run 0} {$run * $levels_per_run < [llength $levels]} {incr run} {
    set mine [lrange $levels [expr {$run * $levels_per_run}] [expr {($run + 1) * $levels_per_run - 1}]]
    set changes {}
    set k 0
    foreach volts $mine {
        lappend changes [list [expr {$start_time + ($k - 0.2) * $frame}] $volts]
        incr k
    }
    # The last code is read half a period after its done, which comes 1.21
    # frames after start for the first level at tt.
    set stop [expr {$start_time + ([llength $mine] + 0.35) * $frame}]
    set folder [file join $work convert$run]
    file mkdir $folder
    set deck [file join $folder convert.sp]
    set channel [open $deck w]
    puts $channel "* conversions from start, run $run"
    puts $channel [decks::includes [concat $leaf_spice [list $sequencer_spice spice/adc_core.spice]]]
    puts $channel [decks::sources $vdd $vddd]
    puts $channel [decks::input [decks::staircase $changes]]
    puts $channel [decks::control rst_n $vddd [list {0 0} [list $reset_end 1]]]
    puts $channel [decks::control start $vddd [list {0 0} [list $start_time 1]]]
    puts $channel [subst {
xadc vinp vinn vrefp vrefn ibias clk rst_n start
+ [join $raws " "]
+ raw_done vdda 0 vddd 0 adc_core
}]
    puts $channel [decks::transient $stop $probes convert.txt klu]
    close $channel
    lappend convert_decks $deck
    lappend convert_runs [list [file join $folder convert.txt] $mine $changes]
}

# Longest runs first, so that fewer cores than runs still finish early. The
# co-simulated sequencer cannot step back when ngspice rejects a time point,
# and the shim's notices of it are counted and printed, not failed.
if {[catch {jobs::run [concat $convert_decks $stage_decks] $parallel -cosim} cpu]} {
    puts stderr $cpu
    exit 1
}

# ------------------------------------------------------------------------------
# Stage fit
# ------------------------------------------------------------------------------

set points {}
foreach entry $stage_reads {
    lassign $entry path reads
    set table [waveform::read_table $path]
    set times [lmap read $reads {lindex $read 0}]
    set outp [waveform::sample $table v_aoutp $times]
    set outn [waveform::sample $table v_aoutn $times]
    set hi   [waveform::sample $table v_hia $times]
    set lo   [waveform::sample $table v_loa $times]
    foreach read $reads p $outp n $outn h $hi l $lo {
        set volts [lindex $read 1]
        if {$h > $vddd / 2 && $l > $vddd / 2} {
            puts stderr "convert: stage A decided hi and lo at input $volts V"
            exit 1
        }
        set d [expr {($h > $vddd / 2) - ($l > $vddd / 2)}]
        lappend points [list $volts $d [expr {$p - $n}]]
        puts [format "stage input %+.5f V: d %+d, residue %+.5f V" $volts $d [expr {$p - $n}]]
    }
}
set fit [recovery::fit_subranges $points]
foreach d {-1 0 1} {
    set label [dict get {-1 minus 0 zero 1 plus} $d]
    puts [format "stage_gain_%s = %.5f" $label [dict get $fit $d gain]]
    puts [format "stage_offset_%s_mv = %.3f" $label [expr {1e3 * [dict get $fit $d offset]}]]
    puts [format "fit_residual_%s_mv = %.3f" $label [dict get $fit $d residual_mv]]
}
set residuals [lmap d {-1 0 1} {dict get $fit $d residual_mv}]
puts [format "fit_residual_mv = %.3f" [tcl::mathfunc::max {*}$residuals]]

# Closed-loop gain error e of the stage, from its gain 2 (1 - e), worst
# sub-range
set gains [lmap d {-1 0 1} {dict get $fit $d gain}]
set least_gain [tcl::mathfunc::min {*}$gains]
set most_gain  [tcl::mathfunc::max {*}$gains]
puts [format "gain_error_pct = %.3f" [expr {100 * (1 - $least_gain / 2)}]]
puts [format "gain_error_least_pct = %.3f" [expr {100 * (1 - $most_gain / 2)}]]

# Input range in LSB that one final decision covers after nine cycles at
# the least gain, 1 for an exact gain of 2
puts [format "sub_bin_width_lsb = %.4f" [expr {pow(2 / $least_gain, 9)}]]

# Both stages share one schematic and mirrored loading, so stage A's pattern
# stands for both until mismatch enters the model.
set fits [dict create A $fit B $fit]

# ------------------------------------------------------------------------------
# Codes and power
# ------------------------------------------------------------------------------

set errors {}
set power_samples {}
foreach entry $convert_runs {
    lassign $entry path mine changes
    set table [waveform::read_table $path]
    set dones [waveform::rising_edges $table v_raw_done [expr {$vddd / 2}]]
    if {[llength $dones] < [llength $mine]} {
        puts stderr "convert: [file tail [file dirname $path]] gave [llength $dones] conversions for [llength $mine] levels"
        exit 1
    }
    foreach change [lrange $changes 1 end] {
        set track [waveform::sample $table v_xadc.track [list [lindex $change 0]]]
        if {$track > $vddd / 2} {
            puts stderr "convert: the input moved at [lindex $change 0] s while the front end tracked"
            exit 1
        }
    }
    foreach volts $mine done [lrange $dones 0 [expr {[llength $mine] - 1}]] {
        set raw 0
        foreach name $raws {
            set level [waveform::sample $table v_$name [list [expr {$done + $period / 2}]]]
            set raw [expr {($raw << 1) | ($level > $vddd / 2)}]
        }
        set code  [recovery::code_of [recovery::recover_volts $raw $fits]]
        set ideal [recovery::ideal_code $volts]
        lappend errors [expr {$code - $ideal}]
        puts [format "level %d: %+.4f V, code %d, ideal %d, raw %05x, error %+d" \
            [llength $errors] $volts $code $ideal $raw [lindex $errors end]]
    }
    lappend power_samples [waveform::average_power $table \
        [list [list i_vdda_src $vdd] [list i_vrefp_src $decks::vref_p] [list i_vrefn_src $decks::vref_n]] \
        [expr {$start_time + $frame}] [lindex $dones [expr {[llength $mine] - 1}]]]
}

puts [format "error_lsb = %d" [expr {abs([waveform::worst_abs $errors])}]]
puts [format "power_mw = %.4f" [expr {1e3 * [tcl::mathfunc::max {*}$power_samples]}]]
foreach entry $stage_reads {
    set deck [file join [file dirname [lindex $entry 0]] stage.sp]
    puts [format "cpu %s: %.0f s" [file tail [file dirname $deck]] [dict get $cpu $deck]]
}
foreach entry $convert_runs {
    set deck [file join [file dirname [lindex $entry 0]] convert.sp]
    puts [format "cpu %s: %.0f s" [file tail [file dirname $deck]] [dict get $cpu $deck]]
}
set reversals 0
foreach deck $convert_decks {
    incr reversals [dict get $jobs::notices $deck]
}
puts [format "cosim_time_reversals = %d" $reversals]
puts [format "cpu_minutes = %.2f" [expr {[jobs::total $cpu] / 60.0}]]
puts [format "run_seconds = %.0f" [expr {([clock milliseconds] - $started) / 1000.0}]]
