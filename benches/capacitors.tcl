#!/usr/bin/env tclsh
# ==============================================================================
# capacitors.tcl    capacitor matching of the drawn MDAC core
# ==============================================================================

proc fail {message} {
    puts stderr "capacitors: $message"
    exit 1
}

foreach name {SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
if {[llength $argv] != 1} { fail "usage: capacitors.tcl LAYOUT.gds" }
set gds   [file normalize [lindex $argv 0]]
set dir   $::env(SIGNOFF_DIR)
set pdk   [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set units_per_side 2
file mkdir $dir

# Capacitors of each side: C1 and C2 by bottom plate, on their summing node
set sides {p {sump b1p b2p} n {sumn b1n b2n}}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Unit positions in the drawn cell
# ------------------------------------------------------------------------------
# Magic extracts the flattened GDS, and each MIM device line of the .ext file
# carries its position and the names of its plates.

set handle [open $dir/units.tcl w]
puts $handle "drc off
gds read $gds
load mdac_core
select top cell
expand
flatten units
load units
extract no all
extract all
quit -noprompt"
close $handle

set rc $pdk/sky130A/libs.tech/magic/sky130A.magicrc
if {[catch {exec sh -c "cd $dir && magic -dnull -noconsole -rcfile $rc units.tcl < /dev/null > units.log 2>&1"} message]} {
    fail "magic failed: $message"
}
if {![file exists $dir/units.ext]} { fail "magic wrote no units.ext" }

set scale 0
foreach line [split [read_file $dir/units.ext] \n] {
    if {[regexp {^scale \S+ \S+ (\S+)} $line -> lscale]} {
        set scale [expr {$lscale * 1e-8}]
    }
    if {![regexp {^device \S+ sky130_fd_pr__cap_mim_m3_1 (-?\d+) (-?\d+) \S+ \S+ w=(\d+) l=(\d+) "[^"]*" "([^"]+)" \S+ \S+ "([^"]+)"} \
            $line -> x y w l top bottom]} { continue }
    if {$scale == 0} { fail "no scale line before the devices" }
    set cx [expr {($x + $w / 2.0) * $scale}]
    set cy [expr {($y + $l / 2.0) * $scale}]
    lappend position($top,$bottom) [list $cx $cy]
}

foreach {side nets} $sides {
    lassign $nets sum first second
    foreach bottom [list $first $second] {
        if {![info exists position($sum,$bottom)]} { fail "no unit from $sum to $bottom in the layout" }
        set found [llength $position($sum,$bottom)]
        if {$found != $units_per_side} { fail "$found units from $sum to $bottom, $units_per_side expected" }
        set sx 0.0
        set sy 0.0
        foreach point $position($sum,$bottom) {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        set centre($bottom) [list [expr {$sx / $found}] [expr {$sy / $found}]]
    }
}

# Greatest distance between the centroids of any two of the four capacitors
set offset 0.0
set names [array names centre]
foreach a $names {
    foreach b $names {
        lassign $centre($a) ax ay
        lassign $centre($b) bx by
        set offset [expr {max($offset, hypot($ax - $bx, $ay - $by))}]
    }
}

# ------------------------------------------------------------------------------
# Effective ratio from the extracted netlist
# ------------------------------------------------------------------------------
# Each capacitor counts its MIM units at the kit's nominal value and every
# extracted capacitance between its bottom plate and its summing node.

set global [read_file $pdk/sky130A/libs.tech/combined/continuous/models_global.spice]
set nominal [read_file $pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice]
if {![regexp {sw_mm_cmim\s*=\s*([-+0-9.eE]+)} $global -> mismatch]} { fail "no sw_mm_cmim in the kit" }
if {![regexp {sw_cap_mim_ca\s*=\s*\{([0-9.]+(?:e[-+]?[0-9]+)?)} $nominal -> area_cap]} { fail "no sw_cap_mim_ca in the kit" }
if {![regexp {sw_cap_mim_dw\s*=\s*\{([0-9.]+(?:e[-+]?[0-9]+)?)} $nominal -> delta_w]} { fail "no sw_cap_mim_dw in the kit" }

array set coupling {}
array set mim {}
array set wiring {}
foreach line [split [read_file $::env(SIGNOFF_NETLIST)] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[regexp -nocase {^c} [lindex $fields 0]] && [llength $fields] >= 4} {
        lassign $fields name a b value
        if {![string is double -strict $value]} { fail "unread capacitor line: $line" }
        set coupling($a,$b) [expr {[info exists coupling($a,$b)] ? $coupling($a,$b) + $value : $value}]
        set coupling($b,$a) $coupling($a,$b)
        foreach net [list $a $b] {
            set wiring($net) [expr {[info exists wiring($net)] ? $wiring($net) + $value : $value}]
        }
    } elseif {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+l=(\S+)\s+w=(\S+)} $line -> top bottom l w]} {
        set c [expr {$area_cap * ($w + $delta_w * 1e6) * ($l + $delta_w * 1e6)}]
        set mim($top,$bottom) [expr {[info exists mim($top,$bottom)] ? $mim($top,$bottom) + $c : $c}]
        set unit_area($top,$bottom) [expr {($w + $delta_w * 1e6) * ($l + $delta_w * 1e6)}]
    }
}

set ratio_error 0.0
foreach {side nets} $sides {
    lassign $nets sum first second
    foreach bottom [list $first $second] {
        if {![info exists mim($sum,$bottom)]} { fail "no MIM from $sum to $bottom in the extracted netlist" }
        set extra [expr {[info exists coupling($sum,$bottom)] ? $coupling($sum,$bottom) : 0.0}]
        set effective($bottom) [expr {$mim($sum,$bottom) + $extra}]
    }
    set error [expr {100.0 * ($effective($first) / $effective($second) - 1.0)}]
    if {abs($error) > abs($ratio_error)} { set ratio_error $error }
    set sum_ff($sum) [expr {[info exists wiring($sum)] ? $wiring($sum) * 1e15 : 0.0}]
}

# Random spread of C1/C2 from the kit's mismatch term, two units each
set unit_sigma  [expr {$mismatch / sqrt($unit_area(sump,b1p))}]
set ratio_sigma [expr {100.0 * $unit_sigma * sqrt(2.0 / $units_per_side)}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "centroid_offset_um = %.4f" $offset]
puts [format "ratio_error_pct = %.4f" $ratio_error]
puts [format "ratio_sigma_pct = %.4f" $ratio_sigma]
puts [format "c1_effective_ff = %.2f" [expr {$effective(b1p) * 1e15}]]
puts [format "c2_effective_ff = %.2f" [expr {$effective(b2p) * 1e15}]]
puts [format "sump_wiring_ff = %.2f" $sum_ff(sump)]
puts [format "sumn_wiring_ff = %.2f" $sum_ff(sumn)]
