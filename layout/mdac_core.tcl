# ==============================================================================
# mdac_core.tcl    Magic script that draws the MDAC core
# ==============================================================================

set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
foreach stale [glob -nocomplain $out/*.mag] { file delete $stale }

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# One line per drawn group: name, kit device, w per finger, l, fingers and
# instances, as in the schematics, which give the reasons. Widths are per
# finger as the kit's generator takes them, so W = w x fingers x instances.

array set device {
    tg_n      {nfet_01v8_lvt 2    0.15 1  1}
    tg_p2     {pfet_01v8_lvt 8    0.35 2  1}
    tg_p1     {pfet_01v8_lvt 8    0.35 1  1}
    cmfb_n    {nfet_01v8_lvt 0.42 0.15 1  1}
    cmfb_p    {pfet_01v8_lvt 0.84 0.35 1  1}
    tail      {nfet_01v8     10.4 1    10 1}
    pair      {nfet_01v8     10   0.7  20 1}
    ncas      {nfet_01v8     7.5  0.5  4  4}
    pcas      {pfet_01v8     5    0.5  6  4}
    load      {pfet_01v8     5    1    12 1}
}

# MIM units (w l) and the array pitch
set unit_size    {11 11}
set sense_size   {7 7}
set refresh_size {10 10}
set pitch_x      14.0
set pitch_y      14.6

# Unit order of the schematic, two rows in a ring of dummies: name column row
# net of the top plate and of the bottom plate.
set units {
    c1p1 1 2 sump b1p
    c2n1 2 2 sumn b2n
    c2p1 3 2 sump b2p
    c1n1 4 2 sumn b1n
    c1n2 1 1 sumn b1n
    c2p2 2 1 sump b2p
    c2n2 3 1 sumn b2n
    c1p2 4 1 sump b1p
}

# ------------------------------------------------------------------------------
# Wiring rules
# ------------------------------------------------------------------------------
# Links are met3 columns and tracks met2 rows, both on a 0.8 um pitch, so that
# a via2 fits on either with the enclosures of the kit's deck.

set pitch    0.8
set link_gap 0.7

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc q {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]
    set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]
    set yb [q [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contacts with their metal pads, centred on a point
proc via {type x y} {
    switch $type {
        via1 { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
        via2 { square metal2 $x $y 0.38; square metal3 $x $y 0.38; square via2 $x $y 0.28 }
        via3 { square metal3 $x $y 0.42; square metal4 $x $y 0.42; square via3 $x $y 0.32 }
        via4 { square metal4 $x $y 1.40; square metal5 $x $y 1.80; square via4 $x $y 1.20 }
    }
}

proc hwire {layer y x1 x2 {width 0.38}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.38}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# Each generated cell is saved and read back, so that the wiring below finds
# its diffusion stripes, gate contacts and guard ring wherever the generator
# put them.

proc mag_shapes {file} {
    set shapes {}
    set layer ""
    set fixed {}
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                                            [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set fixed [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                            [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    dict set shapes fixed [list $fixed]
    return $shapes
}

proc shift {boxes dx dy} {
    set moved {}
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        lappend moved [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return [lsort -real -index 0 $moved]
}

# Place a kit cell with the lower left corner of its fixed box at x y
proc place {inst kind params x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$kind $inst {*}$params
    set def [instance list celldef $inst]
    if {![file exists $::out/$def.mag]} {
        cellname filepath $def $::out
        load $def
        save
        load mdac_core
    }
    set shapes [mag_shapes $::out/$def.mag]
    lassign [lindex [dict get $shapes fixed] 0] fx1 fy1 fx2 fy2
    set dx [expr {$x - $fx1}]
    set dy [expr {$y - $fy1}]
    set info [dict create fixed [lindex [shift [list [list $fx1 $fy1 $fx2 $fy2]] $dx $dy] 0]]
    foreach {key layers} {
        stripes {ndiffc pdiffc} pads polycont ring {psubdiffcont nsubdiffcont}
        plate metal3 capm mimcap top mimcapcontact
    } {
        set boxes {}
        foreach layer $layers {
            if {[dict exists $shapes $layer]} { lappend boxes {*}[dict get $shapes $layer] }
        }
        dict set info $key [shift $boxes $dx $dy]
    }
    return $info
}

proc bounds {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        set x1 [expr {min($x1, [lindex $b 0])}]
        set y1 [expr {min($y1, [lindex $b 1])}]
        set x2 [expr {max($x2, [lindex $b 2])}]
        set y2 [expr {max($y2, [lindex $b 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ------------------------------------------------------------------------------
# Links and tracks
# ------------------------------------------------------------------------------
# A link runs from a point of a device or capacitor to the track of its net in
# the channel below (tracks B) or above (tracks T) the transistor rows. Every
# link is kept so that two that overlap on met3 stop the script.

set links {}
array set reach {}

# A track may hold several nets whose spans lie apart

proc track_index {channel net} {
    set index 0
    foreach entry $::tracks($channel) {
        if {$net in [split $entry /]} { return $index }
        incr index
    }
    return -1
}

proc track_nets {channel} {
    set nets {}
    foreach entry $::tracks($channel) {
        foreach net [split $entry /] { if {$net ne "-"} { lappend nets $net } }
    }
    return $nets
}

proc index_y {channel index} {
    if {$channel eq "B"} {
        return [expr {$::channel_b - $index * $::pitch}]
    }
    return [expr {$::channel_t + $index * $::pitch}]
}

proc track_y {channel net} {
    set index [track_index $channel $net]
    if {$index < 0} { error "net $net has no track in channel $channel" }
    return [index_y $channel $index]
}

proc meets {net x y1 y2} {
    foreach other $::links {
        lassign $other onet ox oy1 oy2
        if {$onet ne $net && abs($ox - $x) < $::pitch - 0.01
            && min($y1, $y2) < $oy2 + 0.4 && max($y1, $y2) > $oy1 - 0.4} {
            return 1
        }
    }
    return 0
}

# Links of one net from above and below may end on the same track, so their
# vias must not come closer than a pitch either

proc crowds {x y1 y2} {
    foreach other $::links {
        lassign $other onet ox oy1 oy2
        if {abs($ox - $x) > 0.01 && abs($ox - $x) < $::pitch - 0.01
            && min($y1, $y2) < $oy2 + 0.4 && max($y1, $y2) > $oy1 - 0.4} {
            return 1
        }
    }
    return 0
}

# A link from the upper rows never crosses a track of vcmfb or a refresh node

proc crosses_quiet {net x y1 y2} {
    if {$net in $::quiet} { return 0 }
    foreach quiet $::quiet {
        if {![info exists ::reach(T,$quiet)]} { continue }
        set xs [lsort -real $::reach(T,$quiet)]
        set yq [track_y T $quiet]
        if {$x > [lindex $xs 0] - 3 * $::pitch && $x < [lindex $xs end] + 3 * $::pitch
            && $yq > min($y1, $y2) - 0.4 && $yq < max($y1, $y2) + 0.4} {
            return 1
        }
    }
    return 0
}

# vcmfb and the refresh nodes float, so a link of theirs keeps three pitches
# from any clock, decision or bottom-plate link that runs beside it.

set quiet {vcmfb sgp sgn}
set noisy {
    smp smp_b smpe smpe_b amp amp_b dp dp_b dz dz_b dn dn_b
    ph_ref ph_ref_b ph_sh ph_sh_b b1p b1n b2p b2n inp inn
}

proc beside_noisy {net x y1 y2} {
    if {$net ni $::quiet} { return 0 }
    foreach other $::links {
        lassign $other onet ox oy1 oy2
        if {$onet in $::noisy && abs($ox - $x) < 3 * $::pitch
            && min($y1, $y2) < $oy2 && max($y1, $y2) > $oy1} {
            return 1
        }
    }
    return 0
}

# First column from x1 on where a link to the track would meet no other
proc free_x {channel net x1 x2 y} {
    set yt [track_y $channel $net]
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 0.1}]} {
        if {![meets $net $x $y $yt] && ![beside_noisy $net $x $y $yt]} { return $x }
    }
    error "no free column for $net between x $x1 and $x2"
}

# A link from x y, with a via2 there unless it starts on met3
proc link {channel net x y {start via2}} {
    set yt [track_y $channel $net]
    if {[meets $net $x $y $yt]} { error "link of $net at x $x meets another" }
    lappend ::links [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
    if {$start eq "via2"} { via via2 $x $y }
    via via2 $x $yt
    vwire metal3 $x $y $yt
    lappend ::reach($channel,$net) $x
}

proc draw_tracks {} {
    foreach channel {B T} {
        foreach entry $::tracks($channel) {
            set spans {}
            foreach net [split $entry /] {
                if {![info exists ::reach($channel,$net)]} { continue }
                set xs [lsort -real $::reach($channel,$net)]
                set y [track_y $channel $net]
                hwire metal2 $y [lindex $xs 0] [lindex $xs end]
                lappend spans [list [lindex $xs 0] [lindex $xs end] $net]
            }
            set spans [lsort -real -index 0 $spans]
            for {set i 1} {$i < [llength $spans]} {incr i} {
                if {[lindex $spans $i-1 1] + 1.0 > [lindex $spans $i 0]} {
                    error "shared track $entry in channel $channel overlaps"
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Transistor groups
# ------------------------------------------------------------------------------
# A group is one or more kit cells side by side that share their wiring. Each
# terminal is a met2 bar across the group with via1 on its own stripes or gate
# contacts, ended by a link to the right of the group. Terminals are
#   net sd {instance stripe ...}   diffusion stripes by index
#   net gate {instance ...}        every gate contact of those instances
#   net fingers {side instance {finger ...}}   gate contacts of some fingers
#   net shield {}                                 a column of net across the
#                                                 channel, between two links
# and the guard rings sit on the row's supply rail.

# A bar ends in a link to the right of the group, or at a column given in
# left_x for its net

proc bar {row net y points xl} {
    set points [lsort -real $points]
    set channel [expr {$row eq "N" ? "B" : "T"}]
    if {[info exists ::left_x($net)]} {
        hwire metal2 $y $::left_x($net) [lindex $points end] 0.32
        link $channel $net $::left_x($net) $y
        return $xl
    }
    if {$row in {P2 N2}} {
        set yt [track_y $channel $net]
        while {[meets $net $xl $y $yt] || [crowds $xl $y $yt] || [crosses_quiet $net $xl $y $yt]} {
            set xl [expr {$xl + 0.1}]
        }
    }
    hwire metal2 $y [lindex $points 0] $xl 0.32
    link $channel $net $xl $y
    return [expr {$xl + $::pitch}]
}

proc group {row name x terminals {copies ""}} {
    lassign $::device($name) kind w l nf count
    if {$copies ne ""} { set count $copies }
    # Stripes shorter than two bars take their bars above the device, on met1
    # raised from each stripe, with the gate contact moved below.
    set narrow [expr {$w < 1.5}]
    set params [list w $w l $l nf $nf viagb 100]
    if {$narrow} {
        lappend params topc 0 botc 1
    } elseif {$name ne "pair"} {
        lappend params botc 0
    }
    set y $::row_y($row)
    set cells {}
    for {set i 0} {$i < $count} {incr i} {
        set info [place ${name}_[incr ::serial] $kind $params $x $y]
        lappend cells $info
        set x [expr {[lindex [dict get $info fixed] 2] + 0.5}]
    }
    set right [expr {$x - 0.5}]

    # bars across the stripes, spread over the stripe height
    set stripe0 [lindex [dict get [lindex $cells 0] stripes] 0]
    set sy1 [lindex $stripe0 1]
    set sy2 [lindex $stripe0 3]
    set sd {}
    foreach {net kind spec} $terminals { if {$kind eq "sd"} { lappend sd $net } }
    set slots [llength $sd]

    set xl [expr {max($right + $::link_gap, $::link_from)}]
    set k 0
    set shields {}
    set bar_ys {}
    foreach {net kind spec} $terminals {
        if {$kind eq "shield"} {
            lappend shields $net $xl
            set xl [expr {$xl + $::pitch}]
            continue
        }
        set points {}
        if {$kind eq "sd"} {
            if {$narrow} {
                set yb [expr {[lindex [dict get [lindex $cells 0] fixed] 3] + 0.45 + $k * 0.65}]
            } else {
                set yb [expr {$sy1 + ($k + 1) * ($sy2 - $sy1) / ($slots + 1.0)}]
            }
            incr k
            foreach {index stripes} $spec {
                foreach s $stripes {
                    set b [lindex [dict get [lindex $cells $index] stripes] $s]
                    set xs [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
                    if {$narrow} { vwire metal1 $xs [lindex $b 3] $yb 0.23 }
                    via via1 $xs $yb
                    lappend points $xs
                }
            }
            set xl [bar $row $net $yb $points $xl]
            lappend bar_ys $yb
        } else {
            # gate contacts of the listed fingers on one side
            if {$kind eq "gate"} {
                set side [expr {$narrow ? "bottom" : "top"}]
                set chosen {}
                foreach index $spec { lappend chosen $index all }
            } else {
                set chosen [lassign $spec side]
            }
            set yb ""
            set mid [expr {([lindex $stripe0 1] + [lindex $stripe0 3]) / 2.0}]
            foreach {index fingers} $chosen {
                set pads {}
                foreach p [dict get [lindex $cells $index] pads] {
                    if {($side eq "top") == ([lindex $p 1] > $mid)} { lappend pads $p }
                }
                if {$fingers eq "all"} {
                    set fingers {}
                    for {set f 0} {$f < [llength $pads]} {incr f} { lappend fingers $f }
                }
                foreach f $fingers {
                    lassign [lindex $pads $f] px1 py1 px2 py2
                    set xp [expr {($px1 + $px2) / 2.0}]
                    if {$side eq "top"} {
                        set yb [expr {$py1 - 0.03 + 0.16}]
                    } else {
                        set yb [expr {$py2 + 0.03 - 0.16}]
                    }
                    via via1 $xp $yb
                    lappend points $xp
                }
            }
            set xl [bar $row $net $yb $points $xl]
            lappend bar_ys $yb
        }
    }

    # shields: a supply column from the bars across the whole channel
    set channel [expr {$row eq "N" ? "B" : "T"}]
    set far [index_y $channel [expr {[llength $::tracks($channel)] - 1}]]
    set near [expr {$row eq "N" ? [tcl::mathfunc::max {*}$bar_ys] : [tcl::mathfunc::min {*}$bar_ys]}]
    foreach {net xs} $shields {
        set y1 [expr {min($near, $far)}]
        set y2 [expr {max($near, $far)}]
        if {[meets $net $xs $y1 $y2]} { error "shield $net at x $xs meets a link" }
        lappend ::links [list $net $xs $y1 $y2]
        vwire metal3 $xs $y1 $y2
        via via2 $xs [track_y $channel $net]
        lappend ::reach($channel,$net) $xs
    }

    # guard rings on the rail
    foreach info $cells {
        set ring [lindex [lsort -real -index 1 [dict get $info ring]] 0]
        lappend ::rail($row) [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
    }
    lappend ::row_boxes($row) {*}[lmap c $cells {dict get $c fixed}]
    return [expr {$xl - $::pitch + 0.9}]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Channel B (controls and the nmos nets) lies under the nmos row, channel T
# (complements, pmos nets, the capacitors and the upper rows) over the pmos
# row. Nets in both are joined by columns between the device groups.
# vcmfb floats between refreshes, so any charge coupled onto it stays as a
# common-mode error. Its tracks and those of the refresh nodes lie beyond
# every clock, decision, bottom-plate and input track, so no link of those
# runs beside them or crosses them, and they sit between vbn and nodes that
# move only by vcmfb - vbn.

# Nets of the switches and the amplifier share tracks where their spans do
# not overlap, the amplifier's on the left and the switches' on the right.

set tracks(B) {
    sump/smp - vssa - sumn/amp - outp - outn -
    smpe/ph_ref vcmi/ph_sh
    inp inn vcm sp sn
    - b1p - b2p - b1n - b2n -
    vbn/tail vcmfb xn sgp/xp sgn/vbnc
}
set tracks(T) {
    sumn/ph_sh_b/dn vrefn vdda - sump/ph_ref_b - vbpc/amp_b/dn_b yn/inp yp/inn vssa
    dp outp/dp_b dz outn/dz_b - b1p - b2p - b1n - b2n -
    smpe_b/smp_b
    - vcmi/vrefp vcm sp sn
    sgn sgp vcmfb vbcm/vbn
}

# Nets in both channels, joined in blocks of columns: the summing nodes and
# vcmi left of the amplifier, the outputs and then the rest right of it
set joined_left {vcmi vssa sumn sump}
set joined_right {}
foreach entry $tracks(T) {
    if {$entry eq "-"} {
        if {[lindex $joined_right end] ni {- ""}} { lappend joined_right - }
        continue
    }
    foreach net [split $entry /] {
        if {$net in [track_nets B] && $net ni [concat $joined_left outp outn]} {
            lappend joined_right $net
        }
    }
}
set channel_b [expr {[llength $tracks(B)] * $pitch}]
set row_n     [expr {$channel_b + 1.2}]
set row_p     [expr {$row_n + 14.6}]
set channel_t [expr {$row_p + 10.8}]
set serial    0
set link_from 0
array set row_y [list N $row_n P $row_p]

drc off
snap internal
load mdac_core

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# Transmission gates: a b en en_b and copies, nmos below, pmos above, both
# groups starting at the same column.

set gates {
    xtp  sump vcmi  smpe   smpe_b   1
    xtn  sumn vcmi  smpe   smpe_b   1
    xsho outp outn  smp    smp_b    2
    xfp  b1p  outp  amp    amp_b    2
    xfn  b1n  outn  amp    amp_b    2
    xm9  sp   outp  ph_sh  ph_sh_b  c
    xm13 sn   outn  ph_sh  ph_sh_b  c
    xs1p b1p  inp   smp    smp_b    2
    xs1n b1n  inn   smp    smp_b    2
    xs2p b2p  inp   smp    smp_b    2
    xs2n b2n  inn   smp    smp_b    2
    xdpp b2p  vrefp dp     dp_b     2
    xdpn b2n  vrefn dp     dp_b     2
    xdzp b2p  vcm   dz     dz_b     2
    xdzn b2n  vcm   dz     dz_b     2
    xdnp b2p  vrefn dn     dn_b     2
    xdnn b2n  vrefp dn     dn_b     2
    xm11 sgp  vcmfb ph_sh  ph_sh_b  c
    xm15 sgn  vcmfb ph_sh  ph_sh_b  c
    xm1  sp   vcm   ph_ref ph_ref_b c
    xm5  sn   vcm   ph_ref ph_ref_b c
    xm3  sgp  vbn   ph_ref ph_ref_b c
    xm7  sgn  vbn   ph_ref ph_ref_b c
}

# ------------------------------------------------------------------------------
# Joins
# ------------------------------------------------------------------------------
# One met3 column per net from channel B to channel T, between device groups,
# with a free column wherever channel T has a free track.

proc joins {nets x} {
    foreach net $nets {
        if {$net ne "-"} {
            link T $net $x [track_y B $net]
            lappend ::reach(B,$net) $x
        }
        set x [expr {$x + $::pitch}]
    }
    return [expr {$x + 0.6}]
}

# The cmfb switches take b (vcmfb, outp, outn, vcm or vbn) farthest from the
# gate link and a supply shield before the gate link, so no phase line runs
# beside vcmfb or a refresh node for the height of a channel: charge that a
# phase edge couples onto them stays on vcmfb as a common-mode error.

proc tgate {name a b en en_b copies x} {
    if {$copies eq "c"} {
        set xn [group N cmfb_n $x [list $b sd {0 1} $a sd {0 0} vssa shield {} $en gate {0}]]
        set xp [group P cmfb_p $x [list $b sd {0 1} $a sd {0 0} vdda shield {} $en_b gate {0}]]
    } elseif {$copies == 2} {
        set xn [group N tg_n $x [list $a sd {0 0 1 0} $b sd {0 1 1 1} $en gate {0 1}] 2]
        set xp [group P tg_p2 $x [list $a sd {0 {0 2}} $b sd {0 1} $en_b gate {0}]]
    } else {
        set xn [group N tg_n $x [list $a sd {0 0} $b sd {0 1} $en gate {0}]]
        set xp [group P tg_p1 $x [list $a sd {0 0} $b sd {0 1} $en_b gate {0}]]
    }
    return [expr {max($xn, $xp) + 0.6}]
}

set x [joins {vcmi vssa} 1.0]
foreach {name a b en en_b copies} [lrange $gates 0 11] {
    set x [tgate $name $a $b $en $en_b $copies $x]
}
set left_x(sumn) $x
set left_x(sump) [expr {$x + $pitch}]
set x_amp [joins {sumn sump} $x]

# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------
# Input pair in one diffusion with shared sources: fingers of M2 (drain xn) and
# M3 (drain xp) alternate in pairs around the middle, so both have their
# centroid at finger 9.5. Loads are split the same way, cascodes ABBA.

set x [group N pair $x_amp {
    sumn fingers {top 0 {0 3 4 7 8 11 12 15 16 19}}
    sump fingers {bottom 0 {1 2 5 6 9 10 13 14 17 18}}
    xn   sd {0 {0 4 8 12 16 20}}
    xp   sd {0 {2 6 10 14 18}}
    tail sd {0 {1 3 5 7 9 11 13 15 17 19}}
}]
array unset left_x
set x [group N tail [expr {$x + 0.6}] {
    tail sd {0 {1 3 5 7 9}}
    vssa sd {0 {0 2 4 6 8 10}}
    vcmfb gate {0}
}]
set x [group N ncas [expr {$x + 0.6}] {
    xn   sd {0 {0 2 4} 3 {0 2 4}}
    xp   sd {1 {0 2 4} 2 {0 2 4}}
    outn sd {0 {1 3} 3 {1 3}}
    outp sd {1 {1 3} 2 {1 3}}
    vbnc gate {0 1 2 3}
}]
set x_n $x

set x [group P load $x_amp {
    yn   sd {0 {0 4 8 12}}
    yp   sd {0 {2 6 10}}
    vdda sd {0 {1 3 5 7 9 11}}
    vbcm gate {0}
}]
set x [group P pcas [expr {$x + 0.6}] {
    yn   sd {0 {0 2 4 6} 3 {0 2 4 6}}
    yp   sd {1 {0 2 4 6} 2 {0 2 4 6}}
    outn sd {0 {1 3 5} 3 {1 3 5}}
    outp sd {1 {1 3 5} 2 {1 3 5}}
    vbpc gate {0 1 2 3}
}]
set x [expr {max($x_n, $x) + 0.6}]

# Outputs joined first, then the other joins under the capacitor array, the
# output switches, the cmfb switches and the sampling switches. The reference
# switches sit in the upper rows beside the capacitors.

foreach {name a b en en_b copies} $gates {
    set gate($name) [list $a $b $en $en_b $copies]
}
proc gates {names x} {
    foreach name $names {
        set x [tgate $name {*}$::gate($name) $x]
    }
    return $x
}

set x [joins {outp - outn} $x]
set x [joins $joined_right $x]
set x [gates {xsho xfp xfn xm9 xm13} $x]
set x [gates {xm11 xm15 xm1 xm5 xm3 xm7 xs1p xs1n xs2p xs2n} $x]

set x_right [expr {$x - 0.6}]

# Supply rails over the guard rings, nwell over the pmos row
proc rails {rows x_right} {
    foreach {row net channel} $rows {
        set y [lindex $::rail($row) 0]
        set box [bounds $::row_boxes($row)]
        set xl [expr {$x_right + 0.9}]
        while {[meets $net $xl $y [track_y $channel $net]]} { set xl [expr {$xl + 0.1}] }
        hwire metal1 $y [lindex $box 0] [expr {$x_right + 0.2}] 0.32
        via via1 [expr {$x_right + 0.2}] $y
        hwire metal2 $y [expr {$x_right + 0.2}] $xl 0.32
        link $channel $net $xl $y
    }
}
proc nwell_over {row x_right} {
    set box [bounds $::row_boxes($row)]
    rect nwell [expr {[lindex $box 0] - 0.4}] [expr {[lindex $box 1] - 0.3}] \
               [expr {$x_right + 0.2}] [expr {[lindex $box 3] + 0.3}]
}
rails {N vssa B P vdda T} $x_right
nwell_over P $x_right

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Bottom plates reach met2 lines under each row through via2 beside the MIM
# edge, where the kit allows it. Top plates reach met5 lines in the gaps between
# the rows through via4, sump in the middle gap and sumn in the outer two, so
# no line crosses a plate of the other side. Both leave at the left, sump down
# a met4 column and sumn down a met5 column.

set array_x  [expr {$x_amp + 4.0}]
set array_y  [expr {$channel_t + [llength $tracks(T)] * $pitch + 2.0}]
set line_off {b1p -3.6 b2p -1.2 b1n 1.2 b2n 3.6}
set mim      [list w [lindex $unit_size 0] l [lindex $unit_size 1]]

array set unit_net {}
foreach {name column row top bottom} $units {
    set unit_net($column,$row) [list $name $top $bottom]
}

set centroid {}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set px [expr {$array_x + $column * $pitch_x}]
        set py [expr {$array_y + $row * $pitch_y}]
        set info [place mim_${column}_$row cap_mim_m3_1 $mim $px $py]
        set cell($column,$row) $info
        lassign [bounds [dict get $info capm]] cx1 cy1 cx2 cy2
        lassign [bounds [dict get $info top]] tx1 ty1 tx2 ty2
        lassign [bounds [dict get $info plate]] mx1 my1 mx2 my2
        set cy [expr {($cy1 + $cy2) / 2.0}]
        set row_y($row) $cy
        set via_x($column) [expr {$cx2 + 0.3}]
        set top_x($column) [expr {($tx1 + $tx2) / 2.0}]
        if {[info exists unit_net($column,$row)]} {
            lassign $unit_net($column,$row) name top bottom
            via via2 $via_x($column) [expr {$cy + [dict get $line_off $bottom]}]
            # top plate to the met5 line in the gap beside it
            set toward [expr {($top eq "sump") == ($row == 1) ? 1 : -1}]
            set yv [expr {$cy + $toward * 3.8}]
            via via4 $top_x($column) $yv
            vwire metal5 $top_x($column) $yv [expr {$cy + $toward * $pitch_y / 2.0}] 1.8
            lappend line_end($row,$bottom) $via_x($column)
        } else {
            # dummy: top plate onto its own bottom plate, bottom plates in a ring
            rect metal4 [expr {$tx2 - 0.2}] [expr {$cy - 3.0}] [expr {$mx2 - 0.1}] [expr {$cy + 3.0}]
            if {$column < 5 && ($row == 0 || $row == 3)} {
                rect metal3 $mx2 [expr {$cy - 3.0}] [expr {$mx2 + $pitch_x - ($mx2 - $mx1)}] [expr {$cy + 3.0}]
            }
            if {$row < 3 && ($column == 0 || $column == 5)} {
                set cx [expr {($mx1 + $mx2) / 2.0}]
                rect metal3 [expr {$cx - 3.0}] $my2 [expr {$cx + 3.0}] [expr {$my2 + $pitch_y - ($my2 - $my1)}]
            }
        }
        if {$row == 0 && $column == 0} {
            link T vssa [free_x T vssa [expr {$mx1 + 0.5}] [expr {$mx2 - 0.5}] $my1] $my1 plain
        }
        set array_right $mx2
    }
}

# bottom plate lines, joined at the right by one link per net
set x [expr {$array_right + 1.6}]
foreach net {b1p b2p b1n b2n} {
    set y2 [expr {$row_y(2) + [dict get $line_off $net]}]
    while {[meets $net $x $y2 [track_y T $net]]} { set x [expr {$x + 0.1}] }
    foreach row {1 2} {
        set y [expr {$row_y($row) + [dict get $line_off $net]}]
        hwire metal2 $y [lindex [lsort -real $line_end($row,$net)] 0] $x
    }
    via via2 $x [expr {$row_y(1) + [dict get $line_off $net]}]
    link T $net $x $y2
    set x [expr {$x + 2 * $pitch}]
}
set b_right $x

# top plate lines and their drops to channel T
set drop_x [expr {$array_x - 2.6}]
while {[meets sump $drop_x [track_y T sump] [track_y T sump]]
       || [meets sumn [expr {$drop_x - 3.8}] [track_y T sumn] [track_y T sumn]]} {
    set drop_x [expr {$drop_x - 0.1}]
}
set gap(sump) [list [expr {($row_y(1) + $row_y(2)) / 2.0}]]
set gap(sumn) [list [expr {$row_y(1) - $pitch_y / 2.0}] [expr {$row_y(2) + $pitch_y / 2.0}]]
foreach y $gap(sump) {
    hwire metal5 $y $drop_x $top_x(4) 1.6
    via via4 $drop_x $y
}
foreach y $gap(sumn) {
    hwire metal5 $y [expr {$drop_x - 3.8}] $top_x(4) 1.6
}
foreach {net xd layer} [list sump $drop_x metal4 sumn [expr {$drop_x - 3.8}] metal5] {
    set yt [track_y T $net]
    vwire $layer $xd $yt [lindex $gap($net) end] [expr {$layer eq "metal4" ? 0.6 : 1.6}]
    if {$layer eq "metal5"} { via via4 $xd $yt }
    via via3 $xd $yt
    square metal3 $xd $yt 0.6
    via via2 $xd $yt
    lappend links [list $net $xd [expr {$yt - 0.3}] [expr {$yt + 0.3}]]
    lappend reach(T,$net) $xd
}

# ------------------------------------------------------------------------------
# Common-mode capacitors
# ------------------------------------------------------------------------------
# Top plate, bottom plate and size of each. The top plate leaves through a
# met4 tab below the MIM, clear of the bottom plate.

set x [expr {$b_right + 2.0}]
foreach {name top bottom size} [list \
        cc1 vcmfb outp $sense_size cc2 vcmfb outn $sense_size \
        cs1 sgp sp $refresh_size cs2 sgn sn $refresh_size] {
    set info [place $name cap_mim_m3_1 [list w [lindex $size 0] l [lindex $size 1]] $x $array_y]
    lassign [bounds [dict get $info capm]] cx1 cy1 cx2 cy2
    lassign [bounds [dict get $info top]] tx1 ty1 tx2 ty2
    lassign [bounds [dict get $info plate]] mx1 my1 mx2 my2
    set xb [free_x T $bottom [expr {$mx1 + 0.5}] [expr {$mx2 - 0.5}] $my1]
    link T $bottom $xb $my1 plain
    set yv [expr {$my1 - 1.7}]
    set xt [free_x T $top [expr {$tx1 + 0.6}] [expr {$tx2 - 0.6}] $yv]
    while {abs($xt - $xb) < 1.2 || [meets $top $xt $yv [track_y T $top]]
           || [beside_noisy $top $xt $yv [track_y T $top]]} {
        set xt [expr {$xt + 0.1}]
    }
    rect metal4 [expr {$xt - 0.5}] [expr {$yv - 0.2}] [expr {$xt + 0.5}] [expr {$ty1 + 1.0}]
    via via3 $xt $yv
    link T $top $xt $yv
    set x [expr {$mx2 + 2.0}]
}
set cap_right $x

# ------------------------------------------------------------------------------
# Reference switches
# ------------------------------------------------------------------------------
# Upper rows over channel T, pmos below and nmos above, both linked down into
# channel T. The nmos links start beyond the pmos links of the same switch and
# any column that a link of the lower rows already holds is skipped.

set row_y(P2) $array_y
set row_y(N2) [expr {$array_y + 11.5}]

proc upper_gate {name a b en en_b x} {
    set xp [group P2 tg_p2 $x [list $a sd {0 {0 2}} $b sd {0 1} $en_b gate {0}]]
    set ::link_from [expr {$xp - 0.1}]
    set xn [group N2 tg_n $x [list $a sd {0 0 1 0} $b sd {0 1 1 1} $en gate {0 1}] 2]
    set ::link_from 0
    return [expr {max($xn, $xp) + 0.6}]
}

set x $cap_right
foreach name {xdpp xdpn xdzp xdzn xdnp xdnn} {
    lassign $gate($name) a b en en_b
    set x [upper_gate $name $a $b $en $en_b $x]
}
set x_upper [expr {$x - 0.6}]
rails {P2 vdda T} $x_upper
rails {N2 vssa T} [expr {$x_upper + 0.8}]
nwell_over P2 $x_upper

# ------------------------------------------------------------------------------
# Tracks and ports
# ------------------------------------------------------------------------------

draw_tracks

proc label_track {channel net} {
    set x [lindex [lsort -real $::reach($channel,$net)] 0]
    set y [track_y $channel $net]
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $net c metal2
}

set ports {
    inp inn outp outn vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm
    smp smp_b smpe smpe_b amp amp_b ph_ref ph_ref_b ph_sh ph_sh_b
    dp dp_b dz dz_b dn dn_b vdda vssa
}
set index 0
foreach net $ports {
    set channel [expr {[info exists reach(B,$net)] ? "B" : "T"}]
    label_track $channel $net
    port make [incr index]
}

# inner nets named too, for reading the extraction
foreach channel {B T} {
    foreach net [track_nets $channel] {
        if {[lsearch -exact $ports $net] >= 0 || ![info exists reach($channel,$net)]} { continue }
        label_track $channel $net
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "mdac_core: [box width] x [box height] (internal units)"
cellname filepath mdac_core $out
save
gds write $out/mdac_core.gds
quit -noprompt
