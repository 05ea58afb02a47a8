# ==============================================================================
# loop.tcl    OTA loop phase margins in the amplify phase
# ==============================================================================

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set pdk   [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set dir   $::env(SIGNOFF_DIR)
set cells "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
file mkdir $dir

# ------------------------------------------------------------------------------
# Core with its loops opened
# ------------------------------------------------------------------------------
# mdac_core comes flat from the netlist under test. The gates of the input
# pair (on sump and sumn) and of the tail (on vcmfb) move to new ports,
# so each loop opens at a transistor gate and the wiring stays on its net.

source [file join [file dirname [info script]] .. measure opened.tcl]

if {[catch {opened::core $::env(SIGNOFF_NETLIST)} core]} { fail $core }

set wiring {sump 0.0 sumn 0.0}
foreach line [split [opened::core_text $::env(SIGNOFF_NETLIST)] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[regexp -nocase {^c} [lindex $fields 0]]} {
        foreach net {sump sumn} {
            if {$net in [lrange $fields 1 2]} {
                dict set wiring $net [expr {[dict get $wiring $net] + [lindex $fields 3]}]
            }
        }
    }
}

set handle [open $dir/mdac_core_open.spice w]
puts $handle $core
close $handle

# Input pair fingers of the outp side, whose gates moved to gatep
set pair_gm {}
foreach line [split $core \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 2] eq "gatep" && [string match *_nfet_* [lindex $fields 5]]} {
        lappend pair_gm "@m.xa.[string tolower [lindex $fields 0]].m[lindex $fields 5]\[gm\]"
    }
}
if {[llength $pair_gm] == 0} { fail "no input pair finger on gatep" }

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Control levels: amplify with d = 0 for the core, sampling for the next stage.

set amplify {smp 0 smp_b 1 smpe 0 smpe_b 1 amp 1 amp_b 0 ph_ref 1 ph_ref_b 0
             ph_sh 0 ph_sh_b 1 dp 0 dp_b 1 dz 1 dz_b 0 dn 0 dn_b 1}
set sample  {smp 1 smp_b 0 smpe 1 smpe_b 0 amp 0 amp_b 1 ph_ref 0 ph_ref_b 1
             ph_sh 1 ph_sh_b 0 dp 0 dp_b 1 dz 0 dz_b 1 dn 0 dn_b 1}
set order   {smp smp_b smpe smpe_b amp amp_b ph_ref ph_ref_b ph_sh ph_sh_b dp dp_b dz dz_b dn dn_b}

proc drivers {prefix levels} {
    set lines {}
    foreach {name level} $levels {
        set input [expr {$level ? "vssd" : "vddd"}]
        lappend lines "x${prefix}_$name $input vssd vssd vddd vddd ${prefix}_$name sky130_fd_sc_hd__inv_2"
    }
    return [join $lines \n]
}

proc controls {prefix} {
    set nets {}
    foreach name $::order { lappend nets ${prefix}_$name }
    return [join $nets]
}

set deck "* loop phase margins of mdac_core in the amplify phase
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $cells
.include $dir/mdac_core_open.spice

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vssd  vssd 0 0
vrefp refp 0 1.2
vrefn refn 0 0.6
rrefp refp vrefp 50
rrefn refn vrefn 50
xladder vrefp vrefn vcm thp thn 0 ladder
ibias vdda ibsrc 10u
rbsrc vdda ibsrc 10meg
rbias ibsrc ibias 1k
xbias ibias vbn vbnc vbpc vbcm vcmi vdda 0 bias

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------

[drivers a $amplify]
[drivers b $sample]

* ------------------------------------------------------------------------------
* Core under test and the next stage as its load
* ------------------------------------------------------------------------------
* The next stage samples the core's outputs and drives its inputs, as in the
* ring. The comparators of the next stage are estimated at 20 fF a side.

xa bp bn ap an vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm [controls a] vdda 0
+ asump asumn agatep agaten acmfb agatecm mdac_core_open
xb ap an bp bn vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm [controls b] vdda 0
+ bsump bsumn bsump bsumn bcmfb bcmfb mdac_core_open
ccmpp ap 0 20f
ccmpn an 0 20f

* ------------------------------------------------------------------------------
* Loop openings (Tian)
* ------------------------------------------------------------------------------

vxp  asump agatep dc 0 ac 0
vxn  asumn agaten dc 0 ac 0
ixp  0 asump dc 0 ac 0
ixn  0 asumn dc 0 ac 0
vxcm acmfb agatecm dc 0 ac 0
ixcm 0 acmfb dc 0 ac 0

* ------------------------------------------------------------------------------
* Operating point paths, open at the loop frequencies
* ------------------------------------------------------------------------------
* The summing nodes and the cmfb nodes float at DC in this state. A servo sets
* each output common mode to vcm through an inductor on its cmfb node. The
* servo's gain over the inductor's reactance must stay far below the sense
* capacitors' admittance above 100 kHz, so the inductor is 1 MH.

lsump asump vcmi 1k
lsumn asumn vcmi 1k
basrv asrv 0 v = 'max(0, min(v(vdda), v(vbn) + 100 * ((v(ap) + v(an)) / 2 - v(vcm))))'
lacm  asrv acmfb 1meg
bbsrv bsrv 0 v = 'max(0, min(v(vdda), v(vbn) + 100 * ((v(bp) + v(bn)) / 2 - v(vcm))))'
lbcm  bsrv bcmfb 1meg

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads = 1
option sparse
save ap an vcm vcmi asump asumn agatep agaten acmfb i(vxp) i(vxn) i(vxcm)
op
let cm_error = 1000 * ((v(ap) + v(an)) / 2 - v(vcm))
let sum_error = 1000 * ((v(asump) + v(asumn)) / 2 - v(vcmi))
echo \"op_cm_error_mv = \$&cm_error\"
echo \"op_sum_error_mv = \$&sum_error\"

* transconductance of one side of the input pair at the amplify operating point
let gm_side = 1e6 * ([join $pair_gm { + }])
echo \"gm_us = \$&gm_side\"
set gm_value = \"\$&gm_side\"

alter vxp acmag = 0.5
alter vxn acmag = 0.5
alter vxn acphase = 180
ac dec 40 100k 2g
alter vxp acmag = 0
alter vxn acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = 0.5
alter ixn acphase = 180
ac dec 40 100k 2g
alter ixp acmag = 0
alter ixn acmag = 0
alter vxcm acmag = 1
ac dec 40 100k 2g
alter vxcm acmag = 0
alter ixcm acmag = 1
ac dec 40 100k 2g

let dv1 = ac1.v(asump) - ac1.v(asumn)
let di1 = ac1.i(vxp) - ac1.i(vxn)
let dv2 = ac2.v(asump) - ac2.v(asumn)
let di2 = ac2.i(vxp) - ac2.i(vxn)
let tdiff = -1 / (1 - 1 / (2 * (di1 * dv2 - dv1 * di2) + dv1 + di2))
let cv1 = ac3.v(acmfb)
let ci1 = ac3.i(vxcm)
let cv2 = v(acmfb)
let ci2 = i(vxcm)
let tcm = -1 / (1 - 1 / (2 * (ci1 * cv2 - cv1 * ci2) + cv1 + ci2))

let tdiff_mag = abs(tdiff)
let tdiff_ph = cph(tdiff) * 180 / pi
let tcm_mag = abs(tcm)
let tcm_ph = cph(tcm) * 180 / pi
let tdiff_dc = db(tdiff_mag\[0\])
let tcm_dc = db(tcm_mag\[0\])
echo \"loop_gain_diff_100k_db = \$&tdiff_dc\"
echo \"loop_gain_cm_100k_db = \$&tcm_dc\"
meas ac unity_diff when tdiff_mag = 1 fall = last

* load of one output in amplify, from the output current gm vg over the output
* voltage, read at 10 MHz where the output node is capacitive
let vg1 = ac1.v(agatep) - ac1.v(agaten)
let vo1 = ac1.v(ap) - ac1.v(an)
let load_vec = 1e9 * \$gm_value * abs(vg1) / (2 * pi * frequency * abs(vo1))
meas ac load_ff find load_vec at = 10e6

* time constant of the differential settling, one over the loop's unity radian frequency
let tau = 1e9 / (2 * pi * unity_diff)
echo \"tau_ns = \$&tau\"
echo \"load_ff = \$&load_ff\"
meas ac phase_diff find tdiff_ph when tdiff_mag = 1 fall = last
meas ac unity_cm when tcm_mag = 1 fall = last
meas ac phase_cm find tcm_ph when tcm_mag = 1 fall = last
let pm_diff = 180 + phase_diff
let pm_cm = 180 + phase_cm
echo \"unity_diff_hz = \$&unity_diff\"
echo \"unity_cm_hz = \$&unity_cm\"
echo \"pm_diff_deg = \$&pm_diff\"
echo \"pm_cm_deg = \$&pm_cm\"
.endc
.end
"

# ------------------------------------------------------------------------------
# Run and judge
# ------------------------------------------------------------------------------

# Writes the deck, runs it and prints the named figures from its log, failing
# on an ngspice error or a missing figure.
proc run_deck {name deck names} {
    global dir figure
    set handle [open $dir/$name.sp w]
    puts $handle $deck
    close $handle
    if {[catch {exec ngspice -b $dir/$name.sp >& $dir/$name.log} message]} {
        puts stderr [exec tail -n 20 $dir/$name.log]
        fail "$name: ngspice failed: $message"
    }
    set handle [open $dir/$name.log]
    set log [read $handle]
    close $handle
    foreach figure_name $names {
        set pattern "(?n)^$figure_name = (\[-+0-9.eE\]+)\\s*\$"
        if {![regexp $pattern $log -> value] || ![string is double -strict $value]} {
            fail "$figure_name was not measured"
        }
        set figure($figure_name) $value
        puts "$figure_name = $value"
    }
}

run_deck loop $deck {op_cm_error_mv op_sum_error_mv gm_us loop_gain_diff_100k_db loop_gain_cm_100k_db
                     unity_diff_hz unity_cm_hz pm_diff_deg pm_cm_deg tau_ns load_ff}

foreach net {sump sumn} {
    puts [format "${net}_wiring_ff = %.2f" [expr {[dict get $wiring $net] * 1e15}]]
}

foreach name {op_cm_error_mv op_sum_error_mv} {
    if {abs($figure($name)) > 10} { fail "operating point off: $name = $figure($name)" }
}

# ------------------------------------------------------------------------------
# Settling from the charge-shared start
# ------------------------------------------------------------------------------
# Stage A amplifies into stage B sampling, with clocked controls and inputs
# that swing the residue between -0.28 V and +0.28 V each cycle, so the next
# stage's capacitors start every amplify phase from the other extreme. The
# last amplify phase is held four half periods longer, and the error is the
# output at its normal end less the output at the held end.

set period     [expr {1e-6 / 7.0}]
set half       [expr {$period / 2}]
set cycles     8
set hold       [expr {4 * $half}]
set input_step 0.16

# The drawn core comes only from the signoff netlist, never from its schematic.
set handle [open $::env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle
if {![regexp -nocase -line {^\s*\.subckt\s+mdac_core\s} $netlist]} {
    fail "settling: mdac_core is not in $::env(SIGNOFF_NETLIST)"
}
set core_source ""

# High intervals {start end} of one control over the run, in seconds.
proc intervals {stage name decisions} {
    global period half cycles hold
    set stop  [expr {$cycles * $period + $half + $hold}]
    set last  [expr {$cycles * $period}]
    set spans {}
    for {set k 0} {$k <= $cycles} {incr k} {
        set rise [expr {$k * $period}]
        set fall [expr {$rise + $half}]
        set next [expr {$rise + $period}]
        set d    [lindex $decisions $k]
        if {$stage eq "a"} {
            set amplify [list [expr {$rise + 3e-9}] [expr {$fall + 0.5e-9}]]
            set sample  [list [expr {$fall + 2.5e-9}] [expr {$next + 1e-9}]]
            set early   [list [expr {$fall + 2.5e-9}] [expr {$next + 0.3e-9}]]
            set refresh [list [expr {$rise + 2.5e-9}] [expr {$fall + 0.5e-9}]]
            set share   [list [expr {$fall + 2.5e-9}] [expr {$next + 0.5e-9}]]
            if {$k == $cycles} {
                lset amplify 1 $stop
                lset refresh 1 $stop
                set sample {} ; set early {} ; set share {}
            }
            if {$k == 0} {
                set amplify {} ; set refresh {}
                set sample [list 0 [expr {$next + 1e-9}]]
                set early  [list 0 [expr {$next + 0.3e-9}]]
                set share  [list 0 [expr {$next + 0.5e-9}]]
            }
        } else {
            set d 0
            set sample  [list [expr {$rise + 2.5e-9}] [expr {$fall + 1e-9}]]
            set early   [list [expr {$rise + 2.5e-9}] [expr {$fall + 0.3e-9}]]
            set share   [list [expr {$rise + 2.5e-9}] [expr {$fall + 0.5e-9}]]
            set amplify [list [expr {$fall + 3e-9}] [expr {$next + 0.5e-9}]]
            set refresh [list [expr {$fall + 2.5e-9}] [expr {$next + 0.5e-9}]]
            if {$k == $cycles} {
                lset sample 1 $stop
                lset early 1 $stop
                lset share 1 $stop
                set amplify {} ; set refresh {}
            }
            if {$k == 0} {
                set sample {} ; set early {} ; set share {}
                set amplify [list 3e-9 [expr {$next + 0.5e-9}]]
                set refresh [list 2.5e-9 [expr {$next + 0.5e-9}]]
            }
        }
        set dac {}
        if {[llength $amplify] > 0} {
            set dac [list [expr {[lindex $amplify 0] + 0.5e-9}] [lindex $amplify 1]]
        }
        switch -- $name {
            smp    { set span $sample }
            smpe   { set span $early }
            amp    { set span $amplify }
            ph_ref { set span $refresh }
            ph_sh  { set span $share }
            dp     { set span [expr {$d == 1 ? $dac : {}}] }
            dz     { set span [expr {$d == 0 ? $dac : {}}] }
            dn     { set span [expr {$d == -1 ? $dac : {}}] }
        }
        if {[llength $span] > 0} { lappend spans $span }
    }
    return $spans
}

# PWL of the inverter input that makes a control high over its spans.
proc drive {spans vddd} {
    set points [list 0 [expr {[lindex $spans 0 0] <= 0 ? 0 : $vddd}]]
    foreach span $spans {
        lassign $span start end
        if {$start > 0} {
            lappend points $start $vddd [expr {$start + 0.2e-9}] 0
        }
        lappend points $end 0 [expr {$end + 0.2e-9}] $vddd
    }
    return $points
}

proc control_lines {stage decisions vddd} {
    set lines {}
    foreach name {smp smpe amp ph_ref ph_sh dp dz dn} {
        set spans [intervals $stage $name $decisions]
        if {[llength $spans] == 0} {
            set on  "0"
            set off "$vddd"
            lappend lines "v${stage}_${name}_in  ${stage}_${name}_in  0 $off"
            lappend lines "v${stage}_${name}_bin ${stage}_${name}_bin 0 $on"
        } else {
            set points [drive $spans $vddd]
            set inverse {}
            foreach {time level} $points {
                lappend inverse $time [expr {$vddd - $level}]
            }
            lappend lines "v${stage}_${name}_in  ${stage}_${name}_in  0 pwl($points)"
            lappend lines "v${stage}_${name}_bin ${stage}_${name}_bin 0 pwl($inverse)"
        }
        lappend lines "x${stage}_$name   ${stage}_${name}_in  vssd vssd vddd vddd ${stage}_$name   sky130_fd_sc_hd__inv_2"
        lappend lines "x${stage}_${name}_b ${stage}_${name}_bin vssd vssd vddd vddd ${stage}_${name}_b sky130_fd_sc_hd__inv_2"
    }
    return [join $lines \n]
}

# Input levels and the decisions they give, alternating each cycle. Cycle k
# amplifies at k periods the level set a quarter period into cycle k - 1.
set levels {}
set decisions {0}
for {set k 1} {$k <= $cycles} {incr k} {
    set level [expr {$k % 2 ? $input_step : -$input_step}]
    lappend levels $level
    lappend decisions [expr {$level > 0 ? 1 : -1}]
}
set plus  [list 0 [expr {0.9 + [lindex $levels 0] / 2}]]
set minus [list 0 [expr {0.9 - [lindex $levels 0] / 2}]]
for {set k 1} {$k < $cycles} {incr k} {
    set time [expr {$k * $period + $period / 4}]
    set level [lindex $levels $k]
    lappend plus  $time [lindex $plus end] [expr {$time + 1e-9}] [expr {0.9 + $level / 2}]
    lappend minus $time [lindex $minus end] [expr {$time + 1e-9}] [expr {0.9 - $level / 2}]
}

set vddd_level [expr {[info exists ::env(SIGNOFF_VDDD)] ? $::env(SIGNOFF_VDDD) : 1.8}]
set normal_end [expr {$cycles * $period + $half - 1e-9}]
set held_end   [expr {$cycles * $period + $half + $hold - 1e-9}]
set stop       [expr {$held_end + 1e-9}]

set deck "* settling of mdac_core from the charge-shared start
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $cells
$core_source

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vssd  vssd 0 0
vrefp refp 0 1.2
vrefn refn 0 0.6
rrefp refp vrefp 50
rrefn refn vrefn 50
xladder vrefp vrefn vcm thp thn 0 ladder
xdec_refp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xdec_refn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
ibias vdda ibsrc 10u
rbsrc vdda ibsrc 10meg
rbias ibsrc ibias 1k
xbias ibias vbn vbnc vbpc vbcm vcmi vdda 0 bias

* ------------------------------------------------------------------------------
* Input through 1 kOhm and clocked controls
* ------------------------------------------------------------------------------

vinp inp_s 0 pwl($plus)
vinn inn_s 0 pwl($minus)
rinp inp_s inp 1k
rinn inn_s inn 1k

[control_lines a $decisions $vddd_level]
[control_lines b $decisions $vddd_level]

* ------------------------------------------------------------------------------
* Stage A amplifying into stage B
* ------------------------------------------------------------------------------
* The comparators of stage B are estimated at 20 fF a side.

xa inp inn ap an vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm
+ a_smp a_smp_b a_smpe a_smpe_b a_amp a_amp_b a_ph_ref a_ph_ref_b a_ph_sh a_ph_sh_b
+ a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b vdda 0 mdac_core
xb ap an bp bn vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm
+ b_smp b_smp_b b_smpe b_smpe_b b_amp b_amp_b b_ph_ref b_ph_ref_b b_ph_sh b_ph_sh_b
+ b_dp b_dp_b b_dz b_dz_b b_dn b_dn_b vdda 0 mdac_core
ccmpp ap 0 20f
ccmpn an 0 20f

.control
set num_threads = 1
save ap an
tran 0.5n $stop 0 1n
let residue = v(ap) - v(an)
meas tran settling_normal find residue at = $normal_end
meas tran settling_held find residue at = $held_end
let settling_error = 1e3 * abs(settling_normal - settling_held)
let settling_residue = 1e3 * settling_held
echo \"settling_error_mv = \$&settling_error\"
echo \"settling_residue_mv = \$&settling_residue\"
.endc
.end
"

run_deck settling $deck {settling_error_mv settling_residue_mv}
