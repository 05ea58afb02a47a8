# ==============================================================================
# opened.tcl    mdac_core with its loops opened, and its capacitors
# ==============================================================================

namespace eval opened {}

proc opened::core_text {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    return $text
}

# ------------------------------------------------------------------------------
# Opened core
# ------------------------------------------------------------------------------
# mdac_core from the netlist under test as mdac_core_open, with the gates of
# the input pair (on sump, sumn) and of the cmfb-driven tail (on vcmfb) moved
# to new ports, and sump, sumn and vcmfb brought out. Ports added, in order:
# sump sumn gatep gaten vcmfb gatecm.

proc opened::core {netlist} {
    set core {}
    set inside 0
    set moved {sump 0 sumn 0 vcmfb 0}
    set gate_of {sump gatep sumn gaten vcmfb gatecm}
    foreach line [split [opened::core_text $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+mdac_core\s} $line]} {
            regsub -nocase {mdac_core} $line {mdac_core_open} line
            append line " sump sumn gatep gaten vcmfb gatecm"
            set inside 1
        } elseif {!$inside} {
            continue
        } elseif {[regexp -nocase {^\.ends} $line]} {
            lappend core ".ends mdac_core_open"
            break
        } else {
            set fields [regexp -all -inline {\S+} $line]
            if {[regexp -nocase {^x} [lindex $fields 0]] && [regexp {_[np]fet_} [lindex $fields 5]]} {
                set gate [lindex $fields 2]
                if {[dict exists $gate_of $gate]} {
                    set line [join [lreplace $fields 2 2 [dict get $gate_of $gate]]]
                    dict incr moved $gate
                }
            }
        }
        lappend core $line
    }
    if {!$inside} {
        error "mdac_core is not in $netlist"
    }
    dict for {net count} $moved {
        if {$count == 0} {
            error "no transistor gate on $net in mdac_core"
        }
    }
    return [join $core \n]
}

# ------------------------------------------------------------------------------
# Capacitors on the summing node
# ------------------------------------------------------------------------------
# The MIM units and the extracted wiring of sump, by far net: the bottom
# plates and outputs of both sides, the other summing node, and the rest as
# ground. Returns a dict with units, a list of {far w l}, and wiring, farads
# by far net.

proc opened::summing_caps {netlist} {
    set units {}
    set wiring [dict create b1p 0.0 outp 0.0 b2p 0.0 b1n 0.0 outn 0.0 b2n 0.0 \
        sumn 0.0 ground 0.0]
    set inside 0
    foreach line [split [opened::core_text $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+mdac_core\s} $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        lassign [lrange $fields 1 2] one two
        if {"sump" ni [list $one $two]} continue
        set far [expr {$one eq "sump" ? $two : $one}]
        if {[regexp -nocase {^x} $name] && [string match -nocase *cap_mim_m3_1* [lindex $fields 3]]} {
            set w [set l ""]
            foreach field [lrange $fields 4 end] {
                regexp -nocase {^w=(\S+)} $field -> w
                regexp -nocase {^l=(\S+)} $field -> l
            }
            lappend units [list $far $w $l]
        } elseif {[regexp -nocase {^c} $name]} {
            set value [lindex $fields 3]
            set group [expr {[dict exists $wiring $far] ? $far : "ground"}]
            dict set wiring $group [expr {[dict get $wiring $group] + $value}]
        }
    }
    if {[llength $units] == 0} {
        error "no MIM unit on sump in mdac_core"
    }
    return [dict create units $units wiring $wiring]
}
