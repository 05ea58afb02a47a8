# ==============================================================================
# jobs.tcl    parallel batch ngspice runs for command benches
# ==============================================================================

namespace eval jobs {
    variable pending {}
    variable failures {}
}

# Runs each deck as `ngspice -b -o LOG DECK` in its own folder, at most
# `parallel` at once, and fails if any run exits non-zero or logs an error.
proc jobs::run {decks parallel} {
    variable pending
    variable failures
    set queue $decks
    set failures {}
    set pending {}
    while {[llength $queue] > 0 || [llength $pending] > 0} {
        while {[llength $queue] > 0 && [llength $pending] < $parallel} {
            set queue [lassign $queue deck]
            set folder [file dirname $deck]
            set log [file rootname $deck].log
            set channel [open "|sh -c {cd '$folder' && exec ngspice -b -o '$log' '$deck' </dev/null} 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list jobs::drain $channel $deck]
            lappend pending $channel
        }
        vwait jobs::pending
    }
    foreach deck $decks {
        set log [file rootname $deck].log
        if {![file exists $log]} {
            lappend failures "[file tail $deck]: no log"
            continue
        }
        set channel [open $log]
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

proc jobs::drain {channel deck} {
    variable pending
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "[file tail $deck]: exit: $message"
    }
    set pending [lsearch -all -inline -not -exact $pending $channel]
}
