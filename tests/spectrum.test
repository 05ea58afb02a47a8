# ==============================================================================
# spectrum.test    four-parameter sine fit against known records
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure spectrum.tcl]

set pi [expr {acos(-1)}]

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
# A sine of `cycles` periods in 4096 samples at 1 MS/s, with harmonics given
# as {order amplitude} and an offset. `quantise` rounds to 10-bit codes of a
# 1024-code full scale.

proc sine_record {amplitude cycles offset harmonics {quantise 0}} {
    global pi
    set samples {}
    for {set n 0} {$n < 4096} {incr n} {
        set phase [expr {2 * $pi * $cycles * $n / 4096.0 + 0.4}]
        set value [expr {$offset + $amplitude * cos($phase)}]
        foreach harmonic $harmonics {
            lassign $harmonic order size
            set value [expr {$value + $size * cos($order * $phase + 0.7)}]
        }
        if {$quantise} {
            set value [expr {min(1023, max(0, int(floor($value + 512))))}]
        }
        lappend samples $value
    }
    return $samples
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Gain error
# ------------------------------------------------------------------------------
# 10-bit codes of a -1 dBFS sine at 1913 cycles, through a gain of 0.97.

test gain-amplitude {a gain of 0.97 reads in the fitted amplitude} -body {
    set full [expr {512 * pow(10, -1 / 20.0)}]
    set result [spectrum::sine_fit [sine_record [expr {0.97 * $full}] 1913 0.0 {} 1] 1e6]
    list [near [expr {[dict get $result amplitude] / $full}] 0.97 0.0005] \
        [near [dict get $result frequency] [expr {1913 / 4096.0 * 1e6}] 1e-3] \
        [near [dict get $result offset] 511.5 0.05]
} -result {1 1 1}

test gain-quantisation {quantisation alone gives the ideal SNDR of its amplitude} -body {
    set full [expr {512 * pow(10, -1 / 20.0)}]
    set result [spectrum::sine_fit [sine_record [expr {0.97 * $full}] 1913 0.0 {} 1] 1e6]
    set ideal [expr {6.02 * 10 + 1.76 + 20 * log10(0.97 * $full / 512)}]
    list [near [dict get $result sndr_db] $ideal 0.3] \
        [near [dict get $result enob] [expr {([dict get $result sndr_db] - 1.76) / 6.02}] 1e-9]
} -result {1 1}

# ------------------------------------------------------------------------------
# Known harmonics
# ------------------------------------------------------------------------------
# Harmonics of -60 and -70 dBc in both orders. SFDR is the larger one, SNDR
# their sum, -10 log10(1e-6 + 1e-7) = 59.586 dB.

test harmonic-third-larger {HD3 at -60 dBc over HD2 at -70 dBc} -body {
    set result [spectrum::sine_fit [sine_record 0.5 1913 0.01 {{2 0.00015811} {3 0.0005}}] 1e6]
    list [format %.2f [dict get $result sfdr_db]] [format %.2f [dict get $result sndr_db]] \
        [near [dict get $result spur_frequency] [expr {3 * 1913 / 4096.0 * 1e6 - 1e6}] 1.0]
} -result {60.00 59.59 1}

test harmonic-second-larger {HD2 at -60 dBc over HD3 at -70 dBc, off-bin} -body {
    set result [spectrum::sine_fit [sine_record 0.5 1201.37 -0.02 {{2 0.0005} {3 0.00015811}}] 1e6]
    list [format %.2f [dict get $result sfdr_db]] [format %.2f [dict get $result sndr_db]] \
        [near [dict get $result spur_frequency] [expr {1e6 - 2 * 1201.37 / 4096.0 * 1e6}] 1.0] \
        [near [dict get $result frequency] [expr {1201.37 / 4096.0 * 1e6}] 1e-3] \
        [near [dict get $result offset] -0.02 1e-6] [near [dict get $result amplitude] 0.5 1e-6]
} -result {60.00 59.59 1 1 1 1}

test harmonic-start-given {a start frequency a tenth of a bin off reaches the same fit} -body {
    set record [sine_record 0.5 1201.37 0.0 {{2 0.0005}}]
    set free [spectrum::sine_fit $record 1e6]
    set given [spectrum::sine_fit $record 1e6 -frequency 293280]
    list [near [dict get $free frequency] [dict get $given frequency] 1e-6] \
        [format %.2f [dict get $given sfdr_db]]
} -result {1 60.00}

# ------------------------------------------------------------------------------
# Plain spectrum
# ------------------------------------------------------------------------------
# With a rectangular window a coherent record reads the fit's SFDR, and the
# 2039.012 cycles of a clock rounded to 1 ps leak about 38 dB below the sine.

test plain-coherent {HD3 at -60 dBc over HD2 at -70 dBc reads 60 dB at bin 3 x 1913 less 4096} -body {
    set record [sine_record 0.5 1913 0.01 {{2 0.00015811} {3 0.0005}}]
    set result [spectrum::plain_spectrum $record]
    list [dict get $result signal_bin] [dict get $result spur_bin] [format %.2f [dict get $result sfdr_db]] \
        [format %.2f [lindex [dict get $result power_db] [expr {4096 - 2 * 1913 - 1}]]]
} -result {1913 1643 60.00 -70.00}

test plain-second-larger {HD2 at -60 dBc over HD3 at -70 dBc reads 60 dB at bin 2 x 1913 folded} -body {
    set record [sine_record 0.5 1913 0.0 {{2 0.0005} {3 0.00015811}}]
    set result [spectrum::plain_spectrum $record]
    list [dict get $result spur_bin] [format %.2f [dict get $result sfdr_db]]
} -result {270 60.00}

test plain-leak {2039.012 cycles leak into the next bin at about 38 dB} -body {
    set result [spectrum::plain_spectrum [sine_record 0.5 2039.012 0.0 {}]]
    list [dict get $result signal_bin] [expr {abs([dict get $result spur_bin] - 2039) == 1}] \
        [expr {[dict get $result sfdr_db] > 36 && [dict get $result sfdr_db] < 40}]
} -result {2039 1 1}

test plain-length {a record of 4095 samples fails} -body {
    spectrum::plain_spectrum [lrange [sine_record 0.5 1913 0.0 {}] 1 end]
} -returnCodes error -match glob -result {*power of two*}

test plain-garbled {a sample that is no number fails} -body {
    set record [sine_record 0.5 1913 0.0 {}]
    lset record 9 0.2y
    spectrum::plain_spectrum $record
} -returnCodes error -match glob -result {*sample '0.2y' is not a number*}

# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

test garbled-sample {a sample that is no number fails} -body {
    set record [sine_record 0.5 1913 0.0 {}]
    lset record 100 0.1x
    spectrum::sine_fit $record 1e6
} -returnCodes error -match glob -result {*sample '0.1x' is not a number*}

test garbled-nan {a NaN sample fails} -body {
    set record [sine_record 0.5 1913 0.0 {}]
    lset record 7 NaN
    spectrum::sine_fit $record 1e6
} -returnCodes error -match glob -result {*is not a number*}

test garbled-short {a record of eight samples fails} -body {
    spectrum::sine_fit {0 1 0 -1 0 1 0 -1} 1e6
} -returnCodes error -match glob -result {*at least 16*}

test garbled-flat {a record with no sine fails} -body {
    spectrum::sine_fit [lrepeat 64 0.3] 1e6
} -returnCodes error -match glob -result {*holds no sine*}

test garbled-rate {a rate of zero fails} -body {
    spectrum::sine_fit [sine_record 0.5 1913 0.0 {}] 0
} -returnCodes error -match glob -result {*not positive*}

cleanupTests
