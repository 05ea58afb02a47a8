#!/usr/bin/env tclsh
# ==============================================================================
# flow.tcl    sequencer and cal_unit through the stock OpenROAD flow
# ==============================================================================

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set run [file join $env(SIGNOFF_DIR) flow]
} else {
    set run [file join $root build flow]
}
set design  spipwl_logic
set results [file join $run results sky130hd $design base]
set reports [file join $run reports sky130hd $design base]
set logs    [file join $run logs sky130hd $design base]

# A stale run would let make skip steps, so every run starts empty.
foreach folder {logs objects reports results} {
    file delete -force [file join $run $folder]
}
file mkdir $run

set env(TMPDIR)       /tmp
set env(PROJECT_ROOT) $root
set env(NUM_CORES)    2

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# GNU time reports the CPU of make and every tool it waits for.

set status [catch {
    exec /usr/bin/time -f "flow cpu %U %S" -o [file join $run cpu.txt] \
        make -C $run -f $env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$run \
        > [file join $run make.log] 2>@1
} message]
if {$status || ![file exists [file join $results 6_final.odb]]} {
    puts stderr "flow: the stock flow stopped before its final database ($message)"
    puts stderr [exec tail -n 30 [file join $run make.log]]
    exit 1
}

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------
# Detailed routing's last count and the antenna check of the final database
# each must be found, or the run fails.

proc last_match {file pattern} {
    set value ""
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp $pattern $line -> number]} {
            set value $number
        }
    }
    close $channel
    return $value
}

set route_log [file join $logs 5_2_route.log]
set drc       [last_match $route_log {Number of violations = (\d+)}]
set antenna   [last_match $route_log {Found (\d+) net violations}]
if {$drc eq "" || $antenna eq ""} {
    puts stderr "flow: no violation count in $route_log"
    exit 1
}
puts "route_drc = $drc"
puts "antenna_nets = $antenna"
puts "violations = [expr {$drc + $antenna}]"

# ------------------------------------------------------------------------------
# Timing at the slow and fast corners with a 5 % derate
# ------------------------------------------------------------------------------

set env(RESULTS_DIR) $results
catch {
    exec openroad -exit -no_init -no_splash [file join $root flow timing.tcl] 2>@1
} timing
set channel [open [file join $run timing.log] w]
puts $channel $timing
close $channel

set slacks [dict create]
foreach line [split $timing \n] {
    if {[regexp {^(setup|hold)_slack_(slow|fast)_ns = (-?[0-9.]+)$} $line -> kind corner value]} {
        dict set slacks $kind $corner $value
        puts $line
    }
}
foreach kind {setup hold} {
    if {![dict exists $slacks $kind slow] || ![dict exists $slacks $kind fast]} {
        puts stderr "flow: no $kind slack in the timing report"
        puts stderr $timing
        exit 1
    }
    puts "${kind}_slack_ns = [expr {min([dict get $slacks $kind slow], [dict get $slacks $kind fast])}]"
}

# ------------------------------------------------------------------------------
# Size and run time
# ------------------------------------------------------------------------------

set cells [last_match [file join $reports synth_stat.txt] {^\s+(\d+) .*cells$}]
if {$cells ne ""} {
    puts "synth_cells = $cells"
}
if {[regexp {flow cpu ([0-9.]+) ([0-9.]+)} [exec cat [file join $run cpu.txt]] -> user system]} {
    puts [format "cpu_minutes = %.1f" [expr {($user + $system) / 60.0}]]
}
exit 0
