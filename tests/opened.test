# ==============================================================================
# opened.test    opened mdac_core and its summing-node capacitors
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure opened.tcl]

set cases [file join [file dirname [info script]] cases]
set small [file join $cases mdac_core_small.spice]

proc write_case {name text} {
    return [makeFile $text $name]
}

# ------------------------------------------------------------------------------
# Opened core
# ------------------------------------------------------------------------------

test opened-1 {the gates on sump, sumn and vcmfb move to new ports} -body {
    set text [opened::core $small]
    list [regexp -line {^\.subckt mdac_core_open inp inn outp outn vcmi vdda vssa sump sumn gatep gaten vcmfb gatecm$} $text] \
        [regexp -line {^X1 xn gatep tail vssa } $text] \
        [regexp -line {^X2 xp gaten tail vssa sky130_fd_pr__nfet_01v8 } $text] \
        [regexp -line {^X3 yp gatecm vdda } $text] \
        [regexp -line {^X4 outp smp outn } $text] \
        [regexp -line {^\.ends mdac_core_open$} $text]
} -result {1 1 1 1 1 1}

test opened-2 {a cell other than mdac_core is left out} -body {
    regexp {X9} [opened::core $small]
} -result 0

test opened-3 {a netlist without mdac_core fails} -body {
    opened::core [write_case none.spice ".subckt other a b\n.ends other"]
} -returnCodes error -result "mdac_core is not in [file join [tcltest::temporaryDirectory] none.spice]"

test opened-4 {a core with no transistor gate on vcmfb fails} -body {
    opened::core [write_case nocmfb.spice ".subckt mdac_core a\nX1 d sump s b sky130_fd_pr__nfet_01v8 w=1 l=1\nX2 d sumn s b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends"]
} -returnCodes error -result {no transistor gate on vcmfb in mdac_core}

# ------------------------------------------------------------------------------
# Summing-node capacitors
# ------------------------------------------------------------------------------

test opened-5 {MIM units on sump with their far net and size, in either terminal order} -body {
    dict get [opened::summing_caps $small] units
} -result {{b1p 11 11} {b2p 10 12}}

test opened-6 {wiring on sump summed by far net, other nets as ground} -body {
    set wiring [dict get [opened::summing_caps $small] wiring]
    lmap net {b1p outp b2p b1n outn b2n sumn ground} {format %.3g [dict get $wiring $net]}
} -result {2e-14 1e-15 0 6e-16 0 0 3e-15 9e-15}

test opened-7 {a core with no MIM unit on sump fails} -body {
    opened::summing_caps [write_case nounit.spice ".subckt mdac_core a\nC1 sump a 1e-15\n.ends"]
} -returnCodes error -result {no MIM unit on sump in mdac_core}

cleanupTests
