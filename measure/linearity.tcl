# ==============================================================================
# linearity.tcl    code-density DNL and INL of a converter record
# ==============================================================================

namespace eval linearity {
    namespace export read_codes code_density transfer worst
}

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
# A record holds one output code per line. Blank lines and lines starting
# with # are skipped, and anything else that is not an integer fails.

proc linearity::read_codes {path} {
    if {![file exists $path]} {
        error "code record $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is integer -strict $line]} {
            error "code record $path line $number has '$line'"
        }
        lappend codes $line
    }
    if {[llength $codes] == 0} {
        error "code record $path holds no codes"
    }
    return $codes
}

# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------
# Takes the codes of a record and the resolution in bits. The stimulus is a
# ramp (every level equally likely) or, with `-sine`, a sine that overdrives
# both end codes. The end codes 0 and 2^bits - 1 collect the overrange and
# get no DNL. With `-reached` the end codes are the lowest and highest codes
# of the record instead, which leaves out the range that the converter lost.
#
# A ramp record that never reaches an end code has no transition for the
# codes it lost. The lowest code reached then collects the overrange, so it
# gets the mean width of the inner codes, and the lost codes between it and
# the end code get no width. The highest code reached is treated the same
# way. Each lost inner code so reads DNL -1 and moves the INL by one LSB.
#
# Returns a dict:
#   dnl      code -> DNL in LSB, for codes 1 to 2^bits - 2
#   inl      code -> INL in LSB of the transition into the code, 1 to
#            2^bits - 1, against the line through the first and last
#            transitions (end-point fit, so both ends are 0)
#   dnl_worst, inl_worst   {code value} of the largest magnitude, signed,
#            the lower code on a tie
#   missing  codes between the end codes that got no hit
#   lost     codes beyond the lowest and highest codes reached
#   hits     list of hits of every code, 0 to 2^bits - 1

proc linearity::code_density {codes bits args} {
    set stimulus ramp
    set reached 0
    foreach option $args {
        switch -- $option {
            -ramp    { set stimulus ramp }
            -sine    { set stimulus sine }
            -reached { set reached 1 }
            default { error "code_density: unknown option $option" }
        }
    }
    if {![string is integer -strict $bits] || $bits < 2 || $bits > 20} {
        error "code_density: resolution '$bits' is not 2 to 20 bits"
    }
    set count [expr {1 << $bits}]
    set top [expr {$count - 1}]

    # Histogram
    set hits [lrepeat $count 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $top} {
            error "code_density: '$code' is not a $bits-bit code"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set total [llength $codes]

    # Codes reached
    if {$reached && $stimulus eq "sine"} {
        error "code_density: -reached is for a ramp record"
    }
    set first_reached 0
    while {$first_reached < $top && [lindex $hits $first_reached] == 0} {
        incr first_reached
    }
    set last_reached $top
    while {$last_reached > $first_reached && [lindex $hits $last_reached] == 0} {
        incr last_reached -1
    }
    set lost {}
    for {set code 0} {$code < $first_reached} {incr code} {
        lappend lost $code
    }
    for {set code [expr {$last_reached + 1}]} {$code <= $top} {incr code} {
        lappend lost $code
    }
    set inner [expr {$total - [lindex $hits $first_reached] - [lindex $hits $last_reached]}]
    if {$last_reached - $first_reached < 2 || $inner <= 0} {
        error "code_density: no code between the end codes"
    }

    # End codes
    if {$reached} {
        set low $first_reached
        set high $last_reached
    } else {
        set low 0
        set high $top
    }

    # Transition levels, on a scale where the stimulus is uniform
    set transitions [linearity::transitions $hits $total $stimulus]
    if {!$reached && [llength $lost] > 0} {
        set bottom [lindex $transitions [expr {$first_reached + 1}]]
        set upper [lindex $transitions $last_reached]
        set mean [expr {double($upper - $bottom) / ($last_reached - $first_reached - 1)}]
        for {set code 1} {$code <= $first_reached} {incr code} {
            lset transitions $code [expr {$bottom - $mean}]
        }
        for {set code [expr {$last_reached + 1}]} {$code <= $top} {incr code} {
            lset transitions $code [expr {$upper + $mean}]
        }
    }

    # Widths, DNL and INL against the end-point line. A ramp keeps its levels
    # in whole counts until the one division, so equal codes read equal.
    set first [lindex $transitions [expr {$low + 1}]]
    set last [lindex $transitions $high]
    set span [expr {$last - $first}]
    if {$span <= 0} {
        error "code_density: the record spans no code"
    }
    set widths [expr {$high - $low - 1}]
    set dnl [dict create]
    set inl [dict create]
    set missing {}
    for {set code [expr {$low + 1}]} {$code < $high} {incr code} {
        set size [expr {[lindex $transitions [expr {$code + 1}]] - [lindex $transitions $code]}]
        dict set dnl $code [expr {double($size * $widths) / $span - 1.0}]
        if {[lindex $hits $code] == 0} {
            lappend missing $code
        }
    }
    for {set code [expr {$low + 1}]} {$code <= $high} {incr code} {
        set rise [expr {[lindex $transitions $code] - $first}]
        dict set inl $code [expr {double($rise * $widths) / $span - ($code - $low - 1)}]
    }

    return [dict create dnl $dnl inl $inl missing $missing lost $lost hits $hits \
        dnl_worst [linearity::worst $dnl] inl_worst [linearity::worst $inl]]
}

# Transition level into each code 1 to 2^bits - 1 (index 0 is unused). For a
# ramp the level is the count of samples below the code. For a sine the share
# maps through the inverse of the distribution of a unit sine, -cos(pi share).
# The end-point line then takes out the sine's own offset and amplitude.
proc linearity::transitions {hits total stimulus} {
    set count [llength $hits]
    set below 0
    set levels [list {}]
    for {set code 1} {$code < $count} {incr code} {
        incr below [lindex $hits [expr {$code - 1}]]
        if {$stimulus eq "sine"} {
            lappend levels [expr {-cos(acos(-1) * $below / double($total))}]
        } else {
            lappend levels $below
        }
    }
    if {$stimulus eq "sine" && ([lindex $hits 0] == 0 || [lindex $hits end] == 0)} {
        error "code_density: a sine record must overdrive both end codes"
    }
    return $levels
}

# ------------------------------------------------------------------------------
# Transfer against the ideal
# ------------------------------------------------------------------------------
# Takes the codes of a ramp record, the input of each conversion in volts, the
# resolution and the full scale. The ideal converter is centred on 0 V, with
# its transition into code k at (k - 2^(bits - 1)) LSB. Each transition
# reached is read from the record, between the inputs of the two conversions
# that the code density places on either side of it, and a line is fitted to
# them by least squares.
#
# Returns a dict:
#   offset_lsb    code at 0 V of the fitted line, less the ideal's, in LSB
#   gain_error    slope of the fitted line over the ideal's, less 1
#   low_code, high_code   codes of the fitted line at both ends of full scale
#                 (0 and 2^bits for the ideal)
#   transitions   count of transitions fitted

proc linearity::transfer {codes inputs bits full_scale} {
    if {[llength $codes] != [llength $inputs]} {
        error "transfer: [llength $codes] codes against [llength $inputs] inputs"
    }
    if {![string is double -strict $full_scale] || $full_scale <= 0} {
        error "transfer: full scale '$full_scale' is not positive"
    }
    set count [expr {1 << $bits}]
    set lsb [expr {double($full_scale) / $count}]
    set hits [lrepeat $count 0]
    foreach code $codes value $inputs {
        if {![string is integer -strict $code] || $code < 0 || $code >= $count} {
            error "transfer: '$code' is not a $bits-bit code"
        }
        if {![string is double -strict $value] || $value != $value} {
            error "transfer: input '$value' is not a number"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set total [llength $inputs]
    set mean_code [expr {[tcl::mathop::+ 0.0 {*}$codes] / $total}]
    set mean_input [expr {[tcl::mathop::+ 0.0 {*}$inputs] / $total}]
    set covariance 0.0
    foreach code $codes value $inputs {
        set covariance [expr {$covariance + ($code - $mean_code) * ($value - $mean_input)}]
    }
    if {$covariance <= 0} {
        error "transfer: the codes fall as the input rises"
    }
    set sorted [lsort -real $inputs]

    # Transitions into codes above the lowest reached, up to the highest
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    set points 0
    set below 0
    for {set code 1} {$code < $count} {incr code} {
        incr below [lindex $hits [expr {$code - 1}]]
        if {$below == 0 || $below == $total} continue
        set level [expr {([lindex $sorted [expr {$below - 1}]] + [lindex $sorted $below]) / 2.0}]
        set ideal [expr {($code - $count / 2) * $lsb}]
        set sx  [expr {$sx + $ideal}]
        set sy  [expr {$sy + $level}]
        set sxx [expr {$sxx + $ideal * $ideal}]
        set sxy [expr {$sxy + $ideal * $level}]
        incr points
    }
    if {$points < 2} {
        error "transfer: the record holds fewer than two transitions"
    }
    set det [expr {$points * $sxx - $sx * $sx}]
    if {$det <= 0} {
        error "transfer: the transitions have no spread"
    }
    set slope [expr {($points * $sxy - $sx * $sy) / $det}]
    set intercept [expr {($sy - $slope * $sx) / $points}]

    # Code of the line at an input: 2^(bits - 1) + (v - intercept) / (slope lsb)
    set middle [expr {$count / 2}]
    return [dict create \
        offset_lsb  [expr {-$intercept / ($slope * $lsb)}] \
        gain_error  [expr {1.0 / $slope - 1.0}] \
        low_code    [expr {$middle + (-$full_scale / 2.0 - $intercept) / ($slope * $lsb)}] \
        high_code   [expr {$middle + ($full_scale / 2.0 - $intercept) / ($slope * $lsb)}] \
        transitions $points]
}

# ------------------------------------------------------------------------------
# Worst
# ------------------------------------------------------------------------------
# {key value} of the value of largest magnitude in a dict, sign kept. On a
# tie the first key in the dict's order wins.

proc linearity::worst {values} {
    if {[dict size $values] == 0} {
        error "worst: no values"
    }
    set best {}
    dict for {key value} $values {
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $key $value]
        }
    }
    return $best
}
