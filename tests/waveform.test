# ==============================================================================
# waveform.test    waveform reading and converter figures
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure waveform.tcl]

set cases [file join [file dirname [info script]] cases]

test table-read {a clean record reads with its column names} -body {
    set table [waveform::read_table [file join $cases wave_ramp.txt]]
    dict get $table names
} -result {time v_out i_vdd}

test table-garbled {a short row fails} -body {
    waveform::read_table [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*line 4 has 2 values*}

test table-missing {a missing record fails} -body {
    waveform::read_table [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*missing*}

test sample-ramp {interpolation on a 1 V/s ramp returns the time} -body {
    set table [waveform::read_table [file join $cases wave_ramp.txt]]
    waveform::sample $table v_out {0.25 1.5 2.75}
} -result {0.25 1.5 2.75}

test sample-outside {a time past the record fails} -body {
    set table [waveform::read_table [file join $cases wave_ramp.txt]]
    waveform::sample $table v_out {5.0}
} -returnCodes error -match glob -result {*outside the record*}

test edges-rising {rising crossings only, at the threshold} -body {
    set table [waveform::read_table [file join $cases wave_pulse.txt]]
    waveform::rising_edges $table v_clk 0.9
} -result {1.5 5.5}

test worst-both-orders {the worst magnitude is found in either order} -body {
    list [waveform::worst_abs {1 -3 2}] [waveform::worst_abs {2 -3 1}] \
        [waveform::worst_abs {-1 3 -2}]
} -result {-3 -3 3}

test worst-empty {no values fails} -body {
    waveform::worst_abs {}
} -returnCodes error -match glob -result {no values*}

test power-constant {2 mA drawn from 1.8 V is 3.6 mW} -body {
    set table [waveform::read_table [file join $cases wave_ramp.txt]]
    format %.4f [expr {1e3 * [waveform::average_power $table {{i_vdd 1.8}} 0.5 2.5]}]
} -result 3.6000

test power-sign {a source that sinks adds negative power} -body {
    set table [waveform::read_table [file join $cases wave_ramp.txt]]
    format %.4f [expr {1e3 * [waveform::average_power $table {{i_vdd -0.6}} 0.0 3.0]}]
} -result -1.2000

cleanupTests
