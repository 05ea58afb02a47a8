# ==============================================================================
# linearity.test    code-density DNL and INL against known records
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure linearity.tcl]

set cases [file join [file dirname [info script]] cases]

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
# A ramp record of a 10-bit converter with 8 hits in every inner code and 40
# in each end code, with the hits of some codes changed.

proc ramp_record {changes} {
    set hits [lrepeat 1024 8]
    lset hits 0 40
    lset hits 1023 40
    foreach {code count} $changes {
        lset hits $code $count
    }
    set codes {}
    set code 0
    foreach count $hits {
        for {set k 0} {$k < $count} {incr k} {
            lappend codes $code
        }
        incr code
    }
    return $codes
}

# An ideal 10-bit quantiser of a sine that overdrives both end codes, with
# gain and offset in LSB, coherent over 65536 samples.
proc sine_record {gain offset {missing {}}} {
    set pi [expr {acos(-1)}]
    set codes {}
    for {set n 0} {$n < 65536} {incr n} {
        set volts [expr {512 + $offset + $gain * 520 * sin(2 * $pi * 2039 * $n / 65536.0)}]
        set code [expr {min(1023, max(0, int(floor($volts))))}]
        if {$code == $missing} {
            incr code
        }
        lappend codes $code
    }
    return $codes
}

proc rounded {pair} {
    lassign $pair code value
    return [list $code [format %.4f $value]]
}

# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

test ramp-ideal {a uniform ramp has no DNL, no INL and no missing code} -body {
    set result [linearity::code_density [ramp_record {}] 10]
    list [rounded [dict get $result dnl_worst]] [rounded [dict get $result inl_worst]] \
        [dict get $result missing] [dict size [dict get $result dnl]] [dict size [dict get $result inl]]
} -result {{1 0.0000} {1 0.0000} {} 1022 1023}

test ramp-missing {a missing code reads DNL -1 there, INL -1 after it} -body {
    set result [linearity::code_density [ramp_record {300 0 301 16}] 10]
    list [dict get $result missing] [format %.4f [dict get $result dnl 300]] \
        [format %.4f [dict get $result dnl 301]] [format %.4f [dict get $result inl 300]] \
        [format %.4f [dict get $result inl 301]] [format %.4f [dict get $result inl 302]] \
        [rounded [dict get $result dnl_worst]]
} -result {300 -1.0000 1.0000 0.0000 -1.0000 0.0000 {300 -1.0000}}

test ramp-worst-negative-last {a larger negative DNL after a smaller positive one} -body {
    set result [linearity::code_density [ramp_record {100 12 150 10 200 2}] 10]
    list [rounded [dict get $result dnl_worst]] [rounded [dict get $result inl_worst]]
} -result {{200 -0.7500} {151 0.7500}}

test ramp-worst-negative-first {the same figures in the other order and sign} -body {
    set result [linearity::code_density [ramp_record {100 2 150 10 200 12}] 10]
    list [rounded [dict get $result dnl_worst]] [rounded [dict get $result inl_worst]]
} -result {{100 -0.7500} {101 -0.7500}}

test ramp-wide-code {a code twice as wide reads DNL +1, not +2 or -1} -body {
    set result [linearity::code_density [ramp_record {400 16 401 0}] 10]
    list [format %.4f [dict get $result dnl 400]] [format %.4f [dict get $result inl 401]]
} -result {1.0000 1.0000}

test ramp-reached-low {with -reached, code 1 is the end code of a record without code 0} -body {
    set plain [linearity::code_density [ramp_record {0 0 1 40}] 10]
    set result [linearity::code_density [ramp_record {0 0 1 40 500 12}] 10 -reached]
    list [format %.2f [dict get $plain dnl 1]] [dict get $result lost] [dict get $result missing] \
        [dict size [dict get $result dnl]] [dict exists $result dnl 1] \
        [format %.2f [dict get $result dnl 500]] [lindex [dict get $result dnl_worst] 0]
} -result {3.98 0 {} 1021 0 0.50 500}

test ramp-reached-high {with -reached, code 1022 is the end code; INL after a short code is -0.5 + 0.5 x 300 / 1021} -body {
    set result [linearity::code_density [ramp_record {1023 0 1022 40 300 4}] 10 -reached]
    list [dict get $result lost] [dict exists $result dnl 1022] \
        [format %.2f [dict get $result dnl 300]] [format %.2f [dict get $result inl 301]] \
        [format %.2f [dict get $result inl 1022]]
} -result {1023 0 -0.50 -0.35 0.00}

test ramp-reached-sine {-reached with a sine record fails} -body {
    linearity::code_density [sine_record 1.0 0.0] 10 -sine -reached
} -returnCodes error -match glob -result {*-reached is for a ramp*}

# ------------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------------

test sine-ideal {an ideal quantiser of a sine reads DNL and INL near zero} -body {
    set result [linearity::code_density [sine_record 1.0 0.0] 10 -sine]
    set dnl [lindex [dict get $result dnl_worst] 1]
    set inl [lindex [dict get $result inl_worst] 1]
    list [expr {abs($dnl) < 0.05}] [expr {abs($inl) < 0.05}] [dict get $result missing]
} -result {1 1 {}}

test sine-gain-offset {gain and offset of the sine leave DNL and INL near zero} -body {
    set result [linearity::code_density [sine_record 1.03 4.0] 10 -sine]
    set dnl [lindex [dict get $result dnl_worst] 1]
    set inl [lindex [dict get $result inl_worst] 1]
    list [expr {abs($dnl) < 0.05}] [expr {abs($inl) < 0.05}]
} -result {1 1}

test sine-missing {a missing code in a sine record reads DNL -1} -body {
    set result [linearity::code_density [sine_record 1.0 0.0 700] 10 -sine]
    list [dict get $result missing] [format %.2f [dict get $result dnl 700]] \
        [format %.1f [dict get $result dnl 701]] [lindex [dict get $result dnl_worst] 0]
} -result {700 -1.00 1.0 700}

test sine-not-overdriven {a sine that misses an end code fails} -body {
    linearity::code_density [sine_record 0.9 0.0] 10 -sine
} -returnCodes error -match glob -result {*overdrive both end codes*}

# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

test record-garbled {a garbled line fails, naming the line} -body {
    linearity::read_codes [file join $cases codes_garbled.txt]
} -returnCodes error -match glob -result {*line 4 has '51?'*}

test record-range {a code beyond the resolution fails} -body {
    linearity::code_density [linearity::read_codes [file join $cases codes_range.txt]] 10
} -returnCodes error -match glob -result {*'1024' is not a 10-bit code*}

test record-missing {a missing file fails} -body {
    linearity::read_codes [file join $cases no_such_codes.txt]
} -returnCodes error -match glob -result {*missing*}

test record-ends-only {a record in the end codes alone fails} -body {
    linearity::code_density {0 0 1023 1023} 10
} -returnCodes error -match glob -result {*no code between the end codes*}

test record-bits {a resolution that is no integer fails} -body {
    linearity::code_density {1 2 3} ten
} -returnCodes error -match glob -result {*not 2 to 20 bits*}

# ------------------------------------------------------------------------------
# Worst
# ------------------------------------------------------------------------------

test worst-both-orders {the largest magnitude keeps its sign and key in either order} -body {
    list [linearity::worst {1 0.5 2 -0.75}] [linearity::worst {1 -0.75 2 0.5}] \
        [linearity::worst {1 0.75 2 -0.5}] [linearity::worst {1 -0.5 2 0.75}]
} -result {{2 -0.75} {1 -0.75} {1 0.75} {2 0.75}}

cleanupTests
