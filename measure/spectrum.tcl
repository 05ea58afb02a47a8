# ==============================================================================
# spectrum.tcl    four-parameter sine fit, SNDR, SFDR and ENOB
# ==============================================================================

namespace eval spectrum {
    namespace export sine_fit plain_spectrum
    variable pi [expr {acos(-1)}]
}

# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------
# Fits y = A cos(w n) + B sin(w n) + C to the samples in the manner of IEEE
# Std 1241 (four parameters: A, B, C and w, iterated from a three-parameter
# fit at the start frequency). The start comes from `-frequency HZ` or from
# the peak of a Hann-windowed FFT. The iteration stops when w moves by less
# than 1e-12 rad a sample, and fails after `-iterations` steps (30).
#
# The residual is noise and distortion. The largest spur is the larger of the
# harmonics 2 to `-harmonics` (10), each fitted at its aliased frequency, and
# the largest bin of the residual's FFT.
#
# Returns a dict:
#   sndr_db, sfdr_db, enob    ENOB = (SNDR - 1.76) / 6.02
#   frequency, amplitude, offset, phase   of the fitted sine (Hz, the
#            samples' unit, rad of the cosine at the first sample)
#   noise_rms                 rms of the residual
#   spur_frequency, spur_amplitude        of the largest spur
#   iterations

proc spectrum::sine_fit {samples rate args} {
    variable pi
    set options [dict create -frequency "" -harmonics 10 -iterations 30]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "sine_fit: unknown option $name"
        }
        dict set options $name $value
    }
    set count [llength $samples]
    if {$count < 16} {
        error "sine_fit: $count samples, at least 16 are needed"
    }
    foreach value $samples {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "sine_fit: sample '$value' is not a number"
        }
    }
    if {![string is double -strict $rate] || $rate <= 0} {
        error "sine_fit: sample rate '$rate' is not positive"
    }
    if {[tcl::mathfunc::max {*}$samples] == [tcl::mathfunc::min {*}$samples]} {
        error "sine_fit: the record holds no sine, every sample is equal"
    }

    # Start frequency in rad a sample
    set start [dict get $options -frequency]
    if {$start eq ""} {
        set omega [spectrum::peak $samples]
    } else {
        set omega [expr {2 * $pi * $start / $rate}]
    }
    if {$omega <= 0 || $omega >= $pi} {
        error "sine_fit: start frequency lies outside 0 to half the sample rate"
    }

    # Three-parameter start, then four-parameter steps
    lassign [spectrum::solve [spectrum::columns $omega $count {} {}] $samples] a b c
    set converged 0
    set steps 0
    while {$steps < [dict get $options -iterations]} {
        incr steps
        lassign [spectrum::solve [spectrum::columns $omega $count $a $b] $samples] a b c step
        set omega [expr {$omega + $step}]
        if {$omega <= 0 || $omega >= $pi} {
            error "sine_fit: the fit left 0 to half the sample rate"
        }
        if {abs($step) < 1e-12} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "sine_fit: no convergence in $steps iterations"
    }
    lassign [spectrum::solve [spectrum::columns $omega $count {} {}] $samples] a b c

    # Residual
    set amplitude [expr {hypot($a, $b)}]
    if {$amplitude == 0} {
        error "sine_fit: the record holds no sine"
    }
    set residual {}
    set power 0.0
    set n 0
    foreach value $samples {
        set deviation [expr {$value - $a * cos($omega * $n) - $b * sin($omega * $n) - $c}]
        lappend residual $deviation
        set power [expr {$power + $deviation * $deviation}]
        incr n
    }
    set power [expr {$power / $count}]
    if {$power <= 0} {
        error "sine_fit: the residual is exactly zero, so SNDR is unbounded"
    }
    set sndr [expr {10 * log10($amplitude * $amplitude / 2 / $power)}]

    # Largest spur
    lassign [spectrum::largest_bin $residual] spur_omega spur
    for {set order 2} {$order <= [dict get $options -harmonics]} {incr order} {
        set alias [expr {fmod($order * $omega, 2 * $pi)}]
        if {$alias > $pi} {
            set alias [expr {2 * $pi - $alias}]
        }
        # a harmonic on the fundamental, on DC or on Nyquist is not a spur of its own
        if {abs($alias - $omega) < 1e-9 || $alias < 1e-9 || $pi - $alias < 1e-9} continue
        lassign [spectrum::solve [spectrum::columns $alias $count {} {}] $residual] ha hb
        set size [expr {hypot($ha, $hb)}]
        if {$size > $spur} {
            set spur $size
            set spur_omega $alias
        }
    }
    set sfdr [expr {$spur > 0 ? 20 * log10($amplitude / $spur) : 1e9}]

    return [dict create \
        sndr_db        $sndr \
        sfdr_db        $sfdr \
        enob           [expr {($sndr - 1.76) / 6.02}] \
        frequency      [expr {$omega * $rate / (2 * $pi)}] \
        amplitude      $amplitude \
        offset         $c \
        phase          [expr {atan2(-$b, $a)}] \
        noise_rms      [expr {sqrt($power)}] \
        spur_frequency [expr {$spur_omega * $rate / (2 * $pi)}] \
        spur_amplitude $spur \
        iterations     $steps]
}

# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------
# Columns of the fit at w: cos, sin and 1, and with A and B given the
# derivative by w, n (B cos - A sin). Each column is a list over the samples.

proc spectrum::columns {omega count a b} {
    set cosine {}
    set sine {}
    set ones {}
    set slope {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {cos($omega * $n)}]
        set y [expr {sin($omega * $n)}]
        lappend cosine $x
        lappend sine $y
        lappend ones 1.0
        if {$a ne ""} {
            lappend slope [expr {$n * ($b * $x - $a * $y)}]
        }
    }
    set columns [list $cosine $sine $ones]
    if {$a ne ""} {
        lappend columns $slope
    }
    return $columns
}

# Solves the normal equations of the columns against the samples, by
# Gaussian elimination with partial pivoting. Fails on a singular system.
proc spectrum::solve {columns samples} {
    set size [llength $columns]
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        set left [lindex $columns $i]
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach x $left y [lindex $columns $j] {
                set sum [expr {$sum + $x * $y}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach x $left y $samples {
            set sum [expr {$sum + $x * $y}]
        }
        lappend row $sum
        lappend matrix $row
    }

    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-300} {
            error "sine_fit: singular fit, the record cannot be fitted"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    foreach value $result {
        if {$value != $value} {
            error "sine_fit: the fit gave no number"
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# FFT
# ------------------------------------------------------------------------------
# Radix-2 transform of a real record, zero-padded to a power of two. Returns
# {re im} lists over every bin.

proc spectrum::fft {values} {
    variable pi
    set size 1
    while {$size < [llength $values]} {
        set size [expr {$size * 2}]
    }
    set re [concat $values [lrepeat [expr {$size - [llength $values]}] 0.0]]
    set im [lrepeat $size 0.0]

    # Bit-reversed order
    set j 0
    for {set i 0} {$i < $size - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
        }
        set bit [expr {$size >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Butterflies
    for {set span 1} {$span < $size} {set span [expr {$span * 2}]} {
        set angle [expr {-$pi / $span}]
        for {set k 0} {$k < $span} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set i $k} {$i < $size} {incr i [expr {2 * $span}]} {
                set m [expr {$i + $span}]
                set xr [lindex $re $m]
                set xi [lindex $im $m]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $i]
                set ui [lindex $im $i]
                lset re $i [expr {$ur + $tr}]
                lset im $i [expr {$ui + $ti}]
                lset re $m [expr {$ur - $tr}]
                lset im $m [expr {$ui - $ti}]
            }
        }
    }
    return [list $re $im]
}

# Start frequency in rad a sample: the peak bin of the Hann-windowed FFT,
# moved between bins by the ratio of its larger neighbour (Grandke).
proc spectrum::peak {samples} {
    variable pi
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set windowed {}
    set n 0
    foreach value $samples {
        lappend windowed [expr {($value - $mean) * (0.5 - 0.5 * cos(2 * $pi * $n / $count))}]
        incr n
    }
    lassign [spectrum::fft $windowed] re im
    set size [llength $re]
    set magnitude {}
    for {set k 0} {$k <= $size / 2} {incr k} {
        lappend magnitude [expr {hypot([lindex $re $k], [lindex $im $k])}]
    }
    set best 1
    for {set k 2} {$k < $size / 2} {incr k} {
        if {[lindex $magnitude $k] > [lindex $magnitude $best]} {
            set best $k
        }
    }
    set peak [lindex $magnitude $best]
    if {$peak == 0} {
        error "sine_fit: the record holds no sine"
    }
    set below [lindex $magnitude [expr {$best - 1}]]
    set above [lindex $magnitude [expr {$best + 1}]]
    if {$above >= $below} {
        set ratio [expr {$above / $peak}]
        set shift [expr {(2 * $ratio - 1) / ($ratio + 1)}]
    } else {
        set ratio [expr {$below / $peak}]
        set shift [expr {-(2 * $ratio - 1) / ($ratio + 1)}]
    }
    return [expr {2 * $pi * ($best + $shift) / $size}]
}

# Largest bin of a residual, as {w amplitude}, with the amplitude of a
# coherent sine (2 |X| / N), DC and Nyquist left out.
proc spectrum::largest_bin {values} {
    variable pi
    set count [llength $values]
    lassign [spectrum::fft $values] re im
    set size [llength $re]
    set best 0.0
    set where 0.0
    for {set k 1} {$k < $size / 2} {incr k} {
        set size_k [expr {2 * hypot([lindex $re $k], [lindex $im $k]) / $count}]
        if {$size_k > $best} {
            set best $size_k
            set where [expr {2 * $pi * $k / $size}]
        }
    }
    return [list $where $best]
}

# ------------------------------------------------------------------------------
# Plain spectrum
# ------------------------------------------------------------------------------
# Rectangular window on a record of a power-of-two length, so a record that is
# not coherent leaks. Returns a dict:
#   power_db       list of the power of bins 1 to N/2 against the largest, dB
#   signal_bin     bin of the largest
#   spur_bin, sfdr_db   bin of the next largest and its distance, dB

proc spectrum::plain_spectrum {samples} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "plain_spectrum: $count samples, a power of two of at least 16 is needed"
    }
    foreach value $samples {
        if {![string is double -strict $value] || $value != $value} {
            error "plain_spectrum: sample '$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$samples] / $count}]
    lassign [spectrum::fft [lmap value $samples {expr {$value - $mean}}]] re im
    set sizes {}
    for {set k 1} {$k <= $count / 2} {incr k} {
        lappend sizes [expr {hypot([lindex $re $k], [lindex $im $k])}]
    }
    set signal 0
    set spur -1
    for {set k 1} {$k < [llength $sizes]} {incr k} {
        if {[lindex $sizes $k] > [lindex $sizes $signal]} {
            set signal $k
        }
    }
    set peak [lindex $sizes $signal]
    if {$peak == 0} {
        error "plain_spectrum: the record holds no signal"
    }
    for {set k 0} {$k < [llength $sizes]} {incr k} {
        if {$k != $signal && ($spur < 0 || [lindex $sizes $k] > [lindex $sizes $spur])} {
            set spur $k
        }
    }
    set power [lmap size $sizes {expr {$size > 0 ? 20 * log10($size / $peak) : -400.0}}]
    set largest [lindex $sizes $spur]
    return [dict create \
        power_db   $power \
        signal_bin [expr {$signal + 1}] \
        spur_bin   [expr {$spur + 1}] \
        sfdr_db    [expr {$largest > 0 ? 20 * log10($peak / $largest) : 400.0}]]
}
