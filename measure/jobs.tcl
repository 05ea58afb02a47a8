# ==============================================================================
# jobs.tcl    parallel batch ngspice runs for command benches
# ==============================================================================

namespace eval jobs {}

# Runs each deck as `ngspice -b -o LOG DECK` in its own folder, at most
# `parallel` at once, and fails if any run exits non-zero, leaves no exit
# status, or logs an error. Each run writes its exit status to a file once
# ngspice has ended, and the caller polls for those files.
proc jobs::run {decks parallel} {
    set queue $decks
    set running {}
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $queue] > 0 && [llength $running] < $parallel} {
            set queue [lassign $queue deck]
            set folder [file dirname $deck]
            set stem [file rootname $deck]
            file delete -force $stem.status $stem.log
            exec sh -c "cd '$folder' && ngspice -b -o '$stem.log' '$deck' </dev/null >/dev/null 2>&1; echo \$? > '$stem.status.part' && mv '$stem.status.part' '$stem.status'" &
            lappend running $deck
        }
        after 1000
        set still {}
        foreach deck $running {
            if {![file exists [file rootname $deck].status]} {
                lappend still $deck
            }
        }
        set running $still
    }

    set failures {}
    foreach deck $decks {
        set stem [file rootname $deck]
        set channel [open $stem.status]
        set status [string trim [read $channel]]
        close $channel
        if {$status ne "0"} {
            lappend failures "[file tail $deck]: ngspice exited with '$status'"
            continue
        }
        if {![file exists $stem.log]} {
            lappend failures "[file tail $deck]: no log"
            continue
        }
        set channel [open $stem.log]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command} $line]} {
                lappend failures "[file tail $deck]: $line"
                break
            }
        }
    }
    if {[llength $failures] > 0} {
        error "ngspice failed:\n[join $failures \n]"
    }
}
