# ==============================================================================
# plot_schematic.tcl    PNG picture of one xschem leaf
# ==============================================================================
# Usage: tclsh scripts/plot_schematic.tcl CELL.sch OUT.png WIDTH_PIXELS

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh plot_schematic.tcl CELL.sch OUT.png WIDTH_PIXELS"
    exit 2
}
lassign $argv schematic png width

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rcfile $pdk_root/sky130A/libs.tech/xschem/xschemrc
foreach tool {xschem rsvg-convert} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "plot_schematic: $tool is not installed"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Drawing area
# ------------------------------------------------------------------------------
# Headless xschem leaves texts out of its full-view box, so the area is taken
# from the file itself. Symbols reach about 100 units past their origin with
# their notes, and a character of a 0.2 text is about 5.2 units wide.

set channel [open $schematic]
set lines [split [read $channel] "\n"]
close $channel

set xs {}
set ys {}
foreach line $lines {
    if {[regexp {^N (\S+) (\S+) (\S+) (\S+) } $line -> x1 y1 x2 y2]} {
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    } elseif {[regexp {^C \{[^\}]*\} (\S+) (\S+) } $line -> x y]} {
        lappend xs [expr {$x - 60}] [expr {$x + 100}]
        lappend ys [expr {$y - 40}] [expr {$y + 40}]
    } elseif {[regexp {^T \{([^\}]*)\} (\S+) (\S+) \S+ (\S+) (\S+) } $line -> text x y flip size]} {
        set length [expr {[string length $text] * 26.0 * $size}]
        lappend xs [expr {$flip ? $x - $length : $x + $length}] $x
        lappend ys [expr {$y - 5}] [expr {$y + 40 * $size}]
    }
}
if {[llength $xs] == 0} {
    puts stderr "plot_schematic: nothing drawn in $schematic"
    exit 1
}
set margin 20
set x1 [expr {[tcl::mathfunc::min {*}$xs] - $margin}]
set x2 [expr {[tcl::mathfunc::max {*}$xs] + $margin}]
set y1 [expr {[tcl::mathfunc::min {*}$ys] - $margin}]
set y2 [expr {[tcl::mathfunc::max {*}$ys] + $margin}]
set height [expr {int(round($width * double($y2 - $y1) / ($x2 - $x1)))}]

# ------------------------------------------------------------------------------
# SVG from xschem, PNG from librsvg
# ------------------------------------------------------------------------------

set svg [file rootname $png].svg
file delete -force $svg $png
set command "xschem print svg [file normalize $svg] $width $height $x1 $y1 $x2 $y2; xschem exit closewindow force"
if {[catch {exec xschem -x -q --rcfile $rcfile \
        --tcl {set undo_type memory; set dark_colorscheme 0} \
        --command $command [file normalize $schematic] 2>@1} message]} {
    puts stderr "plot_schematic: xschem failed: $message"
    exit 1
}
if {![file exists $svg] || [file size $svg] == 0} {
    puts stderr "plot_schematic: xschem wrote no SVG for $schematic"
    exit 1
}
if {[catch {exec rsvg-convert -w $width -b white -o $png $svg} message]} {
    puts stderr "plot_schematic: rsvg-convert failed: $message"
    exit 1
}
file delete $svg
if {![file exists $png] || [file size $png] == 0} {
    puts stderr "plot_schematic: no PNG written for $schematic"
    exit 1
}
