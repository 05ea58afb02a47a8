# ==============================================================================
# phases.tcl    stage phases from bench pulses through kit inverters
# ==============================================================================

namespace eval phases {}

# ------------------------------------------------------------------------------
# Phase windows
# ------------------------------------------------------------------------------
# {start end} of each control within one clock period, from the rising clock
# edge, with the gaps of the clock generator at tt: amplify 3 ns after the
# edge, the early sampling edge 0.7 ns ahead of the late one, and the cmfb
# phases 2.5 ns after each edge. Stage A amplifies while clk is high.

proc phases::windows {period} {
    set half [expr {$period / 2}]
    set a [dict create \
        smp  [list [expr {$half + 2.5e-9}] [expr {$period + 1e-9}]] \
        smpe [list [expr {$half + 2.5e-9}] [expr {$period + 0.3e-9}]] \
        amp  [list 3e-9 [expr {$half + 0.5e-9}]]]
    set b [dict create \
        smp  [list 2.5e-9 [expr {$half + 1e-9}]] \
        smpe [list 2.5e-9 [expr {$half + 0.3e-9}]] \
        amp  [list [expr {$half + 3e-9}] [expr {$period + 0.5e-9}]]]
    set shared [dict create \
        ph1 [list 2.5e-9 [expr {$half + 0.5e-9}]] \
        ph2 [list [expr {$half + 2.5e-9}] [expr {$period + 0.5e-9}]]]
    return [dict create a $a b $b shared $shared]
}

# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------
# Each control and its complement get their own inv_2, fed by a pulse that is
# low while the control is to be high, so both edges pass a kit cell and the
# pair is skew-free. The first period starts at time 0.

proc phases::drivers {period vddd} {
    set lines {}
    dict for {group controls} [phases::windows $period] {
        dict for {name window} $controls {
            lassign $window start end
            set net [expr {$group eq "shared" ? $name : "${group}_$name"}]
            set width [expr {$end - $start - 0.2e-9}]
            set delay [format %.4g [expr {$start - 0.1e-9}]]
            set width [format %.4g $width]
            lappend lines "v${net}_in  ${net}_in  0 pulse($vddd 0 $delay 0.2n 0.2n $width $period)"
            lappend lines "v${net}_bin ${net}_bin 0 pulse(0 $vddd $delay 0.2n 0.2n $width $period)"
            lappend lines "x${net}   ${net}_in  0 0 vddd vddd ${net}   sky130_fd_sc_hd__inv_2"
            lappend lines "x${net}_b ${net}_bin 0 0 vddd vddd ${net}_b sky130_fd_sc_hd__inv_2"
        }
    }
    return [join $lines \n]
}
