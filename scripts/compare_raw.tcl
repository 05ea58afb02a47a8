# ==============================================================================
# compare_raw.tcl    raw codes of two convert bench logs, level by level
# ==============================================================================
# Usage: tclsh scripts/compare_raw.tcl REFERENCE.log OTHER.log

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh compare_raw.tcl REFERENCE.log OTHER.log"
    exit 2
}

proc levels {path} {
    if {![file exists $path]} {
        puts stderr "compare_raw: $path is missing"
        exit 1
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach {match number volts raw} [regexp -all -inline -line \
            {^level (\d+): ([-+.0-9]+) V, code \d+, ideal \d+, raw ([0-9a-f]+),} $text] {
        dict set found $number [list $volts $raw]
    }
    if {[dict size $found] == 0} {
        puts stderr "compare_raw: no levels in $path"
        exit 1
    }
    regexp -line {^sequencer: (\S+)} $text -> sequencer
    regexp -line {^cpu_minutes = ([0-9.]+)} $text -> minutes
    return [list $found [expr {[info exists sequencer] ? $sequencer : "?"}] \
        [expr {[info exists minutes] ? $minutes : "?"}]]
}

lassign [levels [lindex $argv 0]] reference reference_name reference_minutes
lassign [levels [lindex $argv 1]] other other_name other_minutes

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

puts [format "%-6s %-9s %-12s %-12s %s" level volts $reference_name $other_name same]
set differ 0
foreach number [lsort -integer [dict keys $reference]] {
    lassign [dict get $reference $number] volts raw
    if {![dict exists $other $number]} {
        puts [format "%-6s %-9s %-12s %-12s %s" $number $volts $raw missing no]
        incr differ
        continue
    }
    set raw_other [lindex [dict get $other $number] 1]
    set same [expr {$raw eq $raw_other ? "yes" : "no"}]
    if {$same eq "no"} {
        incr differ
    }
    puts [format "%-6s %-9s %-12s %-12s %s" $number $volts $raw $raw_other $same]
}
if {[dict size $other] != [dict size $reference]} {
    puts "level counts differ: [dict size $reference] and [dict size $other]"
    incr differ
}
puts "ngspice CPU minutes: $reference_name $reference_minutes, $other_name $other_minutes"
puts "raw codes that differ: $differ"
exit [expr {$differ > 0}]
