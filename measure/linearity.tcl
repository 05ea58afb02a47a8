# ==============================================================================
# linearity.tcl    code-density DNL and INL of a converter record
# ==============================================================================

namespace eval linearity {
    namespace export read_codes code_density worst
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
# of the record instead, for a converter whose offset keeps it from one end
# code, and the codes beyond them are listed as lost.
#
# Returns a dict:
#   dnl      code -> DNL in LSB, for codes 1 to 2^bits - 2
#   inl      code -> INL in LSB of the transition into the code, 1 to
#            2^bits - 1, against the line through the first and last
#            transitions (end-point fit, so both ends are 0)
#   dnl_worst, inl_worst   {code value} of the largest magnitude, signed,
#            the lower code on a tie
#   missing  codes between the end codes that got no hit
#   lost     codes beyond the end codes (only with -reached)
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

    # End codes
    set low 0
    set high $top
    set lost {}
    if {$reached} {
        if {$stimulus eq "sine"} {
            error "code_density: -reached is for a ramp record"
        }
        while {$low < $top && [lindex $hits $low] == 0} {
            lappend lost $low
            incr low
        }
        while {$high > $low && [lindex $hits $high] == 0} {
            lappend lost $high
            incr high -1
        }
        set lost [lsort -integer $lost]
    }
    set inner [expr {$total - [lindex $hits $low] - [lindex $hits $high]}]
    if {$high - $low < 2 || $inner <= 0} {
        error "code_density: no code between the end codes"
    }

    # Transition levels, on a scale where the stimulus is uniform
    set transitions [linearity::transitions $hits $total $stimulus]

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
