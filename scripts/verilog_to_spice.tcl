# ==============================================================================
# verilog_to_spice.tcl    Gate-level Verilog to a subcircuit of kit cells
# ==============================================================================
# Usage: tclsh scripts/verilog_to_spice.tcl NETLIST.v OUTPUT.spice
#
# Each instance's pins are placed in the order of the kit's own .subckt line,
# because Yosys's write_spice follows the Verilog blackbox order instead.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh verilog_to_spice.tcl NETLIST.v OUTPUT.spice"
    exit 2
}
lassign $argv verilog_file spice_file

set kit_spice "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
set power_pins {VPWR vddd VPB vddd VGND vssd VNB vssd}

proc fail {message} {
    puts stderr "verilog_to_spice: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Kit cell pin order and device count
# ------------------------------------------------------------------------------

proc read_kit {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set kit [dict create]
    set cell ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set cell $name
            dict set kit $cell pins [regexp -all -inline {\S+} $pins]
            dict set kit $cell devices 0
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp -nocase {^[xm]} $line]} {
            dict set kit $cell devices [expr {[dict get $kit $cell devices] + 1}]
        }
    }
    return $kit
}

# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------
# Bus bits lose their brackets (raw[3] becomes raw3) and escaped identifiers
# lose the backslash, so the ports read as the interface names them.

proc net_name {token} {
    set token [string trim $token]
    if {[regexp {^\\(\S+)$} $token -> bare]} {
        set token $bare
    }
    if {[regexp {^(\S+?)\s*\[(\d+)\]$} $token -> base index]} {
        set token $base$index
    }
    if {[regexp {'} $token]} {
        fail "constant $token left in the netlist, map it to a tie cell"
    }
    regsub -all {[^A-Za-z0-9_]} $token _ token
    return $token
}

proc expand_bits {text} {
    set bits {}
    foreach token [split [string trim $text " \{\}"] ,] {
        set token [string trim $token]
        if {[regexp {^(\S+?)\s*\[(\d+):(\d+)\]$} $token -> base high low]} {
            set step [expr {$high >= $low ? -1 : 1}]
            for {set bit $high} {1} {incr bit $step} {
                lappend bits "$base\[$bit\]"
                if {$bit == $low} break
            }
        } else {
            lappend bits $token
        }
    }
    return $bits
}

# ------------------------------------------------------------------------------
# Parse the synthesised module
# ------------------------------------------------------------------------------

set channel [open $verilog_file r]
set source [read $channel]
close $channel
regsub -all {/\*.*?\*/} $source {} source
regsub -all {//[^\n]*} $source {} source

if {![regexp {module\s+(\S+)\s*\(([^)]*)\)\s*;(.*)endmodule} $source -> module port_text body]} {
    fail "no module in $verilog_file"
}

set widths [dict create]
foreach {match direction range name} [regexp -all -inline \
        {(input|output|inout)\s+(\[\d+:\d+\]\s*)?(\\\S+\s|[A-Za-z_]\w*)} $body] {
    dict set widths [net_name $name] [string trim $range]
}

set ports {}
foreach name [split $port_text ,] {
    set base [net_name $name]
    if {![dict exists $widths $base]} {
        fail "port $base has no declaration"
    }
    set range [dict get $widths $base]
    if {$range eq ""} {
        lappend ports $base
    } else {
        regexp {\[(\d+):(\d+)\]} $range -> high low
        set step [expr {$high >= $low ? -1 : 1}]
        for {set bit $high} {1} {incr bit $step} {
            lappend ports $base$bit
            if {$bit == $low} break
        }
    }
}

# Aliases of internal nets; an alias of a port would need a buffer
set alias [dict create]
foreach {match left right} [regexp -all -inline {assign\s+([^=]+?)\s*=\s*([^;]+);} $body] {
    set left_bits  [expand_bits $left]
    set right_bits [expand_bits $right]
    if {[llength $left_bits] != [llength $right_bits]} {
        fail "assign of unequal widths: $match"
    }
    foreach l $left_bits r $right_bits {
        set l [net_name $l]
        if {$l in $ports} {
            fail "port $l is driven by an assign, insert a buffer cell in synthesis"
        }
        dict set alias $l [net_name $r]
    }
}

set kit [read_kit $kit_spice]
set instances {}
foreach {match cell name pin_text} [regexp -all -inline \
        {(sky130_fd_sc_hd__\w+)\s+(\\\S+\s|[A-Za-z_]\w*)\s*\(((?:[^;])*?)\)\s*;} $body] {
    if {![dict exists $kit $cell]} {
        fail "cell $cell is not in the kit SPICE"
    }
    set connections [dict create]
    foreach {pin_match pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $pin_text] {
        set net [net_name $net]
        if {[dict exists $alias $net]} {
            set net [dict get $alias $net]
        }
        dict set connections $pin $net
    }
    lappend instances [list [net_name $name] $cell $connections]
}
if {[llength $instances] == 0} {
    fail "no kit cell instances in $verilog_file"
}
if {[regexp -all {sky130_fd_sc_hd__} $body] != [llength $instances]} {
    fail "some instances could not be parsed"
}

# ------------------------------------------------------------------------------
# Write the subcircuit
# ------------------------------------------------------------------------------

set lines {}
set devices 0
set cells [dict create]
set spare 0
foreach instance $instances {
    lassign $instance name cell connections
    set nodes {}
    foreach pin [dict get $kit $cell pins] {
        if {[dict exists $power_pins $pin]} {
            lappend nodes [dict get $power_pins $pin]
        } elseif {[dict exists $connections $pin]} {
            lappend nodes [dict get $connections $pin]
        } else {
            # Unused outputs (Q_N, LO of a tie cell) get their own open node
            lappend nodes open_[incr spare]
        }
    }
    foreach pin [dict keys $connections] {
        if {$pin ni [dict get $kit $cell pins]} {
            fail "$cell has no pin $pin"
        }
    }
    lappend lines "x$name [join $nodes] $cell"
    incr devices [dict get $kit $cell devices]
    dict incr cells $cell
}

set rule "* [string repeat = 78]"
set channel [open $spice_file w]
puts $channel $rule
puts $channel "* [file tail $spice_file]    $module in sky130_fd_sc_hd cells"
puts $channel $rule
puts $channel "* Written by verilog_to_spice.tcl from [file tail $verilog_file]:\
        [llength $instances] cells, $devices transistors"
puts $channel ""
puts $channel ".subckt $module [join $ports] vddd vssd"
puts $channel [join $lines "\n"]
puts $channel ".ends $module"
close $channel

puts "$module: [llength $instances] cells, $devices transistors"
foreach cell [lsort [dict keys $cells]] {
    puts [format "  %-32s %3d" $cell [dict get $cells $cell]]
}
