# ==============================================================================
# recovery.test    stage fit and recovery against known answers
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure recovery.tcl]
source [file join [file dirname [info script]] .. measure waveform.tcl]

# ------------------------------------------------------------------------------
# Forward stage model for the cases
# ------------------------------------------------------------------------------

proc stage_residue {v d gain offset} {
    return [expr {$gain * ($v - $d * 0.3) + $offset}]
}

proc decide {v high low} {
    expr {$v > $high ? 1 : ($v < $low ? -1 : 0)}
}

# Converts v through nine cycles on stages with lines from fits, comparator
# thresholds +-0.15 V shifted by skew, and a final bit at 0 V.
proc forward_raw {v fits {skew 0.0}} {
    set raw 0
    set residue $v
    for {set k 1} {$k <= 9} {incr k} {
        set stage [expr {$k % 2 ? "A" : "B"}]
        set d [decide $residue [expr {0.15 + $skew}] [expr {-0.15 + $skew}]]
        set hi [expr {$d == 1}]
        set lo [expr {$d == -1}]
        set raw [expr {($raw << 2) | ($hi << 1) | $lo}]
        set residue [stage_residue $residue $d \
            [dict get $fits $stage $d gain] [dict get $fits $stage $d offset]]
    }
    return [expr {($raw << 1) | ($residue > 0.0)}]
}

proc lines {gains offsets} {
    set fits [dict create]
    foreach stage {A B} {
        foreach d {-1 0 1} {
            dict set fits $stage $d gain   [dict get $gains $stage $d]
            dict set fits $stage $d offset [dict get $offsets $stage $d]
        }
    }
    return $fits
}

set uneven [lines \
    {A {-1 1.962 0 1.975 1 1.958} B {-1 1.981 0 1.990 1 1.969}} \
    {A {-1 0.0021 0 -0.0013 1 0.0030} B {-1 -0.0024 0 0.0008 1 -0.0011}}]

# ------------------------------------------------------------------------------
# Line fit
# ------------------------------------------------------------------------------

test fit-exact {a known line is found exactly in each sub-range} -body {
    set points {}
    foreach d {-1 0 1} {
        for {set i 0} {$i < 8} {incr i} {
            set v [expr {$d * 0.3 + ($i - 3.5) * 0.02}]
            lappend points [list $v $d [stage_residue $v $d 1.97 0.002]]
        }
    }
    set fit [recovery::fit_subranges $points]
    set out {}
    foreach d {-1 0 1} {
        lappend out [format %.6f [dict get $fit $d gain]] \
            [format %.6f [dict get $fit $d offset]] \
            [expr {[dict get $fit $d residual_mv] < 1e-9}]
    }
    set out
} -result {1.970000 0.002000 1 1.970000 0.002000 1 1.970000 0.002000 1}

test fit-residual {a bent point shows as the residual in mV} -body {
    set points {}
    foreach v {-0.1 -0.05 0.0 0.05 0.1} {
        lappend points [list $v 0 [expr {2.0 * $v}]]
    }
    lset points 2 2 0.001
    set fit [recovery::fit_subranges $points]
    expr {[dict get $fit 0 residual_mv] > 0.7 && [dict get $fit 0 residual_mv] < 1.0}
} -result 1

test fit-too-few {a sub-range with two points fails} -body {
    recovery::fit_subranges {{0.0 0 0.0} {0.1 0 0.2} {0.4 1 0.2} {0.45 1 0.3} {0.5 1 0.4}}
} -returnCodes error -match glob -result {sub-range 0 has 2 points*}

test fit-garbled {a point that is not a number fails} -body {
    recovery::fit_subranges {{0.0 0 0.0} {0.1 0 nan} {0.2 0 0.4}}
} -returnCodes error -match glob -result {*not a number*}

test fit-bad-decision {a decision outside -1..1 fails} -body {
    recovery::fit_subranges {{0.0 2 0.0} {0.1 2 0.2} {0.2 2 0.4}}
} -returnCodes error -match glob -result {*decision 2*}

# ------------------------------------------------------------------------------
# Raw decoding
# ------------------------------------------------------------------------------

test decode-order {the first cycle sits in the top bits, the final bit at bit 0} -body {
    # d1 = +1, d2 = -1, d3..d9 = 0, final = 1
    recovery::decode_raw [expr {(2 << 17) | (1 << 15) | 1}]
} -result {{1 -1 0 0 0 0 0 0 0} 1}

test decode-both-set {hi and lo both set is a garbled record} -body {
    recovery::decode_raw [expr {3 << 17}]
} -returnCodes error -match glob -result {*both set in cycle 1*}

test decode-width {a code wider than 19 bits fails} -body {
    recovery::decode_raw [expr {1 << 19}]
} -returnCodes error -match glob -result {*not a 19-bit*}

test decode-text {a code that is not a number fails} -body {
    recovery::decode_raw 12x
} -returnCodes error -match glob -result {*not a 19-bit*}

# ------------------------------------------------------------------------------
# Recovery
# ------------------------------------------------------------------------------

test recover-ideal-points {ideal stages give the textbook codes} -body {
    set ideal [recovery::ideal_fits]
    set out {}
    foreach v {0.3005 -0.2995 0.0006 0.55 -0.55} {
        lappend out [recovery::code_of [recovery::recover_volts [forward_raw $v $ideal] $ideal]]
    }
    set out
} -result {768 256 512 981 42}

test recover-uneven-sweep {known uneven stages are recovered within 0.3 LSB} -body {
    set worst 0.0
    for {set i 0} {$i <= 4000} {incr i} {
        set v [expr {-0.58 + $i * 1.16 / 4000.0}]
        set back [recovery::recover_volts [forward_raw $v $::uneven] $::uneven]
        set worst [expr {max($worst, abs($back - $v) / $recovery::lsb)}]
    }
    expr {$worst < 0.3}
} -result 1

# A threshold 40 mV off lets the ninth residue reach 0.38 V, so the final
# bit's +-0.15 V stands up to 0.23 V off. Through nine gains near 1.97 that is
# 0.23 / 1.97^9 V, or 0.44 LSB at the input.
test recover-skewed-thresholds {redundancy absorbs 40 mV of comparator error} -body {
    set worst 0.0
    for {set i 0} {$i <= 2000} {incr i} {
        set v [expr {-0.55 + $i * 1.1 / 2000.0}]
        set back [recovery::recover_volts [forward_raw $v $::uneven 0.04] $::uneven]
        set worst [expr {max($worst, abs($back - $v) / $recovery::lsb)}]
    }
    expr {$worst > 0.3 && $worst < 0.45}
} -result 1

test recover-wrong-fit {ideal lines on uneven stages miss by more than 1 LSB} -body {
    set worst 0.0
    for {set i 0} {$i <= 400} {incr i} {
        set v [expr {-0.55 + $i * 1.1 / 400.0}]
        set back [recovery::recover_volts [forward_raw $v $::uneven] [recovery::ideal_fits]]
        set worst [expr {max($worst, abs($back - $v) / $recovery::lsb)}]
    }
    expr {$worst > 1.0}
} -result 1

test recover-swapped-stages {A's lines applied to B's cycles are caught} -body {
    set swapped [dict create A [dict get $::uneven B] B [dict get $::uneven A]]
    set worst 0.0
    for {set i 0} {$i <= 400} {incr i} {
        set v [expr {-0.55 + $i * 1.1 / 400.0}]
        set back [recovery::recover_volts [forward_raw $v $::uneven] $swapped]
        set worst [expr {max($worst, abs($back - $v) / $recovery::lsb)}]
    }
    expr {$worst > 0.5}
} -result 1

test code-clip {codes clip at both ends} -body {
    list [recovery::code_of 0.7] [recovery::code_of -0.7]
} -result {1023 0}

cleanupTests
