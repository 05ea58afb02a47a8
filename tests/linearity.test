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
    list [format %.2f [dict get $plain dnl 1]] [dict get $plain lost] [dict get $result lost] \
        [dict get $result missing] [dict size [dict get $result dnl]] [dict exists $result dnl 1] \
        [format %.2f [dict get $result dnl 500]] [lindex [dict get $result dnl_worst] 0]
} -result {0.00 0 0 {} 1021 0 0.50 500}

test ramp-reached-high {with -reached, code 1022 is the end code; INL after a short code is -0.5 + 0.5 x 300 / 1021} -body {
    set result [linearity::code_density [ramp_record {1023 0 1022 40 300 4}] 10 -reached]
    list [dict get $result lost] [dict exists $result dnl 1022] \
        [format %.2f [dict get $result dnl 300]] [format %.2f [dict get $result inl 301]] \
        [format %.2f [dict get $result inl 1022]]
} -result {1023 0 -0.50 -0.35 0.00}

test ramp-lost-low {codes 0 and 1 lost: code 1 reads DNL -1 and the INL falls by one LSB at the low end} -body {
    set result [linearity::code_density [ramp_record {0 0 1 0 2 40}] 10]
    list [dict get $result lost] [dict get $result missing] [format %.3f [dict get $result dnl 1]] \
        [format %.3f [dict get $result dnl 2]] [format %.4f [dict get $result inl 2]] \
        [format %.4f [dict get $result inl 3]] [rounded [dict get $result inl_worst]] \
        [rounded [dict get $result dnl_worst]]
} -result {{0 1} 1 -1.000 0.001 -1.0000 -0.9990 {2 -1.0000} {1 -1.0000}}

test ramp-lost-high {codes 1022 and 1023 lost: the INL rises by one LSB at the high end} -body {
    set result [linearity::code_density [ramp_record {1023 0 1022 0 1021 40}] 10]
    list [dict get $result lost] [dict get $result missing] [format %.3f [dict get $result dnl 1021]] \
        [format %.3f [dict get $result dnl 1022]] [format %.4f [dict get $result inl 1021]] \
        [format %.4f [dict get $result inl 1022]] [format %.4f [dict get $result inl 1023]] \
        [rounded [dict get $result inl_worst]]
} -result {{1022 1023} 1022 0.001 -1.000 0.9990 1.0000 0.0000 {1022 1.0000}}

test ramp-lost-both {one code lost at each end, listed in order, and -reached reads no loss in the INL} -body {
    set plain [linearity::code_density [ramp_record {0 0 1 40 1023 0 1022 40}] 10]
    set reached [linearity::code_density [ramp_record {0 0 1 40 1023 0 1022 40}] 10 -reached]
    list [dict get $plain lost] [dict get $plain missing] [rounded [dict get $plain inl_worst]] \
        [dict get $reached lost] [rounded [dict get $reached inl_worst]]
} -result {{0 1023} {} {1 0.0000} {0 1023} {2 0.0000}}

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


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------
# A ramp from -0.624 to 0.624 V in 32768 conversions through a 10-bit
# quantiser of 1.2 V full scale with an offset in LSB and a gain.

proc ramp_inputs {offset gain} {
    set lsb [expr {1.2 / 1024}]
    set codes {}
    set inputs {}
    for {set n 0} {$n < 32768} {incr n} {
        set volts [expr {-0.624 + 1.248 * $n / 32768.0}]
        lappend inputs $volts
        lappend codes [expr {min(1023, max(0, int(floor(512 + $gain * $volts / $lsb + $offset))))}]
    }
    return [list $codes $inputs]
}

proc transfer_of {offset gain} {
    set result [linearity::transfer {*}[ramp_inputs $offset $gain] 10 1.2]
    list [format %.2f [dict get $result offset_lsb]] [format %.4f [dict get $result gain_error]] \
        [format %.2f [dict get $result low_code]] [format %.2f [dict get $result high_code]]
}

test transfer-ideal {an ideal quantiser reads no offset and no gain error} -body {
    transfer_of 0.0 1.0
} -result {0.00 0.0000 0.00 1024.00}

test transfer-high {an offset of +3 LSB and a gain of 1.01} -body {
    transfer_of 3.0 1.01
} -result {3.00 0.0100 -2.12 1032.12}

test transfer-low {an offset of -2.5 LSB and a gain of 0.98} -body {
    transfer_of -2.5 0.98
} -result {-2.50 -0.0200 7.74 1011.26}

test transfer-short {fewer inputs than codes fail} -body {
    lassign [ramp_inputs 0.0 1.0] codes inputs
    linearity::transfer $codes [lrange $inputs 1 end] 10 1.2
} -returnCodes error -match glob -result {*32768 codes against 32767 inputs*}

test transfer-garbled {an input that is not a number fails} -body {
    lassign [ramp_inputs 0.0 1.0] codes inputs
    linearity::transfer $codes [lreplace $inputs 5 5 0.1x] 10 1.2
} -returnCodes error -match glob -result {*input '0.1x' is not a number*}

test transfer-falling {a record whose codes fall as the input rises fails} -body {
    lassign [ramp_inputs 0.0 1.0] codes inputs
    linearity::transfer $codes [lreverse $inputs] 10 1.2
} -returnCodes error -match glob -result {*codes fall*}

cleanupTests
