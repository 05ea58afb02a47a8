# ==============================================================================
# waveform.tcl    waveform reading and converter figures
# ==============================================================================

namespace eval waveform {
    namespace export read_table sample worst_abs average_power
}

# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict: names -> column names, rows -> list of rows.

proc waveform::read_table {path} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path]
    set header [gets $channel]
    set names [string map {( _ ) ""} [string trim $header]]
    set width [llength $names]
    if {$width < 2 || [lindex $names 0] ne "time"} {
        close $channel
        error "waveform file $path has no time column in its header"
    }
    set rows {}
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $width} {
            close $channel
            error "waveform file $path line $number has [llength $line] values, not $width"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "waveform file $path line $number has '$value'"
            }
        }
        lappend rows $line
    }
    close $channel
    if {[llength $rows] < 2} {
        error "waveform file $path has fewer than two rows"
    }
    return [dict create names $names rows $rows]
}

# Linear interpolation of one column at the given times, which must be in
# increasing order and inside the record.
proc waveform::sample {table column times} {
    set index [lsearch -exact [dict get $table names] $column]
    if {$index < 0} {
        error "no column $column in the waveform"
    }
    set rows [dict get $table rows]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set values {}
    set row 0
    set count [llength $rows]
    foreach time $times {
        if {$time < $first || $time > $last} {
            error "time $time lies outside the record ($first to $last)"
        }
        while {$row < $count - 2 && [lindex $rows [expr {$row + 1}] 0] < $time} {
            incr row
        }
        lassign [lindex $rows $row] t0
        lassign [lindex $rows [expr {$row + 1}]] t1
        set y0 [lindex $rows $row $index]
        set y1 [lindex $rows [expr {$row + 1}] $index]
        set share [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
        lappend values [expr {$y0 + $share * ($y1 - $y0)}]
    }
    return $values
}

# Times at which a column crosses half of swing, rising.
proc waveform::rising_edges {table column threshold} {
    set index [lsearch -exact [dict get $table names] $column]
    if {$index < 0} {
        error "no column $column in the waveform"
    }
    set edges {}
    set previous {}
    foreach row [dict get $table rows] {
        set time [lindex $row 0]
        set value [lindex $row $index]
        if {$previous ne "" && [lindex $previous 1] < $threshold && $value >= $threshold} {
            lassign $previous t0 y0
            lappend edges [expr {$t0 + ($threshold - $y0) * ($time - $t0) / ($value - $y0)}]
        }
        set previous [list $time $value]
    }
    return $edges
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc waveform::worst_abs {values} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Mean power from the sources between two times. Each source is given as
# {current_column volts}, where the current is ngspice's branch current
# (negative while the source delivers).
proc waveform::average_power {table sources from to} {
    set rows [dict get $table rows]
    set names [dict get $table names]
    if {$to <= $from} {
        error "power window $from to $to is empty"
    }
    set columns {}
    foreach source $sources {
        lassign $source column volts
        set index [lsearch -exact $names $column]
        if {$index < 0} {
            error "no column $column in the waveform"
        }
        lappend columns [list $index $volts]
    }
    set energy 0.0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set power 0.0
        foreach column $columns {
            lassign $column index volts
            set power [expr {$power - $volts * [lindex $row $index]}]
        }
        if {$previous ne ""} {
            lassign $previous t0 p0
            set start [expr {max($t0, $from)}]
            set stop  [expr {min($time, $to)}]
            if {$stop > $start} {
                set energy [expr {$energy + 0.5 * ($p0 + $power) * ($stop - $start)}]
            }
        }
        set previous [list $time $power]
    }
    return [expr {$energy / ($to - $from)}]
}
