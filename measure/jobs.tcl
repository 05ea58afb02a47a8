# ==============================================================================
# jobs.tcl    parallel batch ngspice runs for command benches
# ==============================================================================

namespace eval jobs {
    variable notices [dict create]
}

# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
# xargs runs this script once per deck. It writes the exit status and the CPU
# seconds of the run beside the deck.

set jobs::one_run {
deck=$1
stem=${deck%.*}
cd "$(dirname "$deck")" || { echo 1 > "$stem.status"; exit 0; }
/usr/bin/time -f '%U %S' -o "$stem.cpu" ngspice -b -o "$stem.log" "$deck" </dev/null >/dev/null 2>&1
echo $? > "$stem.status"
}

# ------------------------------------------------------------------------------
# Queue
# ------------------------------------------------------------------------------
# The queue runs in the foreground through xargs, at most `parallel` decks at
# once, so every ngspice run is waited for and its CPU time reaches the
# caller's own rusage. A run in the background would escape it.
#
# Fails if any run exits non-zero, leaves no status or CPU time, or logs an
# error. With -cosim the time-reversal notices of the Icarus shim of d_cosim
# are counted in jobs::notices instead. Returns a dict of deck to CPU
# seconds (user and system).

proc jobs::run {decks parallel args} {
    variable one_run
    variable notices
    set cosim [expr {"-cosim" in $args}]
    foreach deck $decks {
        set stem [file rootname $deck]
        file delete -force $stem.status $stem.log $stem.cpu
    }
    catch {
        exec xargs -d \n -n 1 -P $parallel sh -c $one_run sh << [join $decks \n] 2>@ stderr
    } message

    set failures {}
    set seconds [dict create]
    foreach deck $decks {
        set stem [file rootname $deck]
        if {![file exists $stem.status]} {
            lappend failures "[file tail $deck]: no exit status ($message)"
            continue
        }
        set status [string trim [jobs::slurp $stem.status]]
        if {$status ne "0"} {
            lappend failures "[file tail $deck]: ngspice exited with '$status'"
            continue
        }
        if {![file exists $stem.log]} {
            lappend failures "[file tail $deck]: no log"
            continue
        }
        lassign [jobs::scan_log [jobs::slurp $stem.log] $cosim] failure count
        if {$failure ne ""} {
            lappend failures "[file tail $deck]: $failure"
        }
        dict set notices $deck $count
        set times [lindex [split [string trim [jobs::slurp $stem.cpu]] \n] end]
        if {[llength $times] != 2 || ![string is double -strict [lindex $times 0]]
                || ![string is double -strict [lindex $times 1]]} {
            lappend failures "[file tail $deck]: no CPU time in [file tail $stem.cpu]"
            continue
        }
        dict set seconds $deck [expr {[lindex $times 0] + [lindex $times 1]}]
    }
    if {[llength $failures] > 0} {
        error "ngspice failed:\n[join $failures \n]"
    }
    return $seconds
}

# ------------------------------------------------------------------------------
# Log scan
# ------------------------------------------------------------------------------
# Returns the first line of an ngspice log that reports an error, or "", and
# the count of shim notices. The Icarus shim prints a time-reversal notice
# when ngspice rejects a time point that the logic has already passed,
# because the logic cannot step back. With cosim set these lines are counted,
# and without it they fail like any other error.

proc jobs::scan_log {text cosim} {
    set count 0
    foreach line [split $text \n] {
        if {$cosim && [regexp {^Error: time reversal \([-+0-9.e]+->[-+0-9.e]+\) in Icarus Shim VPI!$} [string trim $line]]} {
            incr count
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|no such command} $line]} {
            return [list $line $count]
        }
    }
    return [list "" $count]
}

# Total CPU seconds of a result of jobs::run
proc jobs::total {seconds} {
    set sum 0.0
    foreach value [dict values $seconds] {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

proc jobs::slurp {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
