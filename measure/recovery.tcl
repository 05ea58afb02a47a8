# ==============================================================================
# recovery.tcl    stage fit and raw code recovery
# ==============================================================================

namespace eval recovery {
    variable vref   0.6
    variable lsb    [expr {1.2 / 1024.0}]
    variable cycles 9
    namespace export fit_subranges decode_raw recover_volts code_of ideal_code
}

# ------------------------------------------------------------------------------
# Per-sub-range line fit
# ------------------------------------------------------------------------------
# points: list of {v d r} in volts. Returns a dict d -> {gain G offset O
# residual_mv R count N} for r = G (v - d vref/2) + O.

proc recovery::fit_subranges {points} {
    variable vref
    set groups [dict create]
    foreach point $points {
        if {[llength $point] != 3} {
            error "stage point is not {v d r}: $point"
        }
        lassign $point v d r
        foreach value [list $v $r] {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "stage point has a value that is not a number: $point"
            }
        }
        if {$d ni {-1 0 1}} {
            error "stage point has decision $d, not -1, 0 or 1"
        }
        dict lappend groups $d [list [expr {$v - $d * $vref / 2.0}] $r]
    }

    set result [dict create]
    foreach d [lsort -integer [dict keys $groups]] {
        set pairs [dict get $groups $d]
        set count [llength $pairs]
        if {$count < 3} {
            error "sub-range $d has $count points, at least 3 are needed"
        }
        set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
        foreach pair $pairs {
            lassign $pair x y
            set sx  [expr {$sx + $x}]
            set sy  [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
        }
        set det [expr {$count * $sxx - $sx * $sx}]
        if {abs($det) < 1e-18} {
            error "sub-range $d has no spread in its inputs"
        }
        set gain   [expr {($count * $sxy - $sx * $sy) / $det}]
        set offset [expr {($sy - $gain * $sx) / $count}]
        set worst 0.0
        foreach pair $pairs {
            lassign $pair x y
            set worst [expr {max($worst, abs($y - $gain * $x - $offset))}]
        }
        dict set result $d [dict create gain $gain offset $offset \
            residual_mv [expr {$worst * 1e3}] count $count]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Raw code decoding
# ------------------------------------------------------------------------------
# raw[18:0] = {d1 hi, d1 lo, ..., d9 hi, d9 lo, final}. Returns the list of
# nine decisions (first cycle first) and the final bit.

proc recovery::decode_raw {raw} {
    variable cycles
    if {![string is integer -strict $raw] || $raw < 0 || $raw >= (1 << 19)} {
        error "raw code '$raw' is not a 19-bit integer"
    }
    set decisions {}
    for {set k 0} {$k < $cycles} {incr k} {
        set shift [expr {18 - 2 * $k}]
        set hi [expr {($raw >> $shift) & 1}]
        set lo [expr {($raw >> ($shift - 1)) & 1}]
        if {$hi && $lo} {
            error "raw code [format %05x $raw] has hi and lo both set in cycle [expr {$k + 1}]"
        }
        lappend decisions [expr {$hi - $lo}]
    }
    return [list $decisions [expr {$raw & 1}]]
}

# ------------------------------------------------------------------------------
# Recovery
# ------------------------------------------------------------------------------
# fits: dict stage -> (dict d -> {gain offset ...}) for stages A and B. Odd
# cycles run on stage A, even ones on B. The final bit stands for +-vref/4 of
# the ninth residue.

proc recovery::recover_volts {raw fits} {
    variable vref
    variable cycles
    lassign [decode_raw $raw] decisions final
    set residue [expr {$final ? $vref / 4.0 : -$vref / 4.0}]
    for {set k $cycles} {$k >= 1} {incr k -1} {
        set stage [expr {$k % 2 ? "A" : "B"}]
        set d [lindex $decisions [expr {$k - 1}]]
        if {![dict exists $fits $stage $d]} {
            error "no fit for stage $stage sub-range $d"
        }
        set gain   [dict get $fits $stage $d gain]
        set offset [dict get $fits $stage $d offset]
        set residue [expr {($residue - $offset) / $gain + $d * $vref / 2.0}]
    }
    return $residue
}

proc recovery::code_of {volts} {
    variable lsb
    set code [expr {int(floor($volts / $lsb + 512.0))}]
    return [expr {min(1023, max(0, $code))}]
}

proc recovery::ideal_code {volts} {
    return [code_of $volts]
}

# ------------------------------------------------------------------------------
# Ideal stage pattern
# ------------------------------------------------------------------------------

proc recovery::ideal_fits {} {
    set fit [dict create]
    foreach d {-1 0 1} {
        dict set fit $d [dict create gain 2.0 offset 0.0 residual_mv 0.0 count 0]
    }
    return [dict create A $fit B $fit]
}
