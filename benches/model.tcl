#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl    stage model from block runs, its residue and its ring
# ==============================================================================

set root [pwd]
foreach file {recovery waveform jobs decks phases opened linearity spectrum} {
    source [file join $root measure $file.tcl]
}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {[catch {decks::require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_CORNER}} message]} {
    fail $message
}
set work    $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set vddd    $env(SIGNOFF_VDDD)
set corner  $env(SIGNOFF_CORNER)
set period  $decks::period
set supplies [decks::supplies $vdd $vddd]
set started [clock milliseconds]
file mkdir $work

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# The nominal mode runs the nominal stage and its ring alone, with no
# mismatch sets and no transistor residue, as a quick check of the block
# parameters.
switch -- $argv {
    ""      { set mode full }
    nominal { set mode nominal }
    default { fail "unknown mode '$argv'" }
}

# SPIPWL_MODEL_SEEDS sets the count of mismatch sets from seed 101 for a
# sweep outside CI, in which every set trains on both patterns. Otherwise the
# sets alternate two apiece between the patterns.
set sweep_count     [expr {[info exists env(SPIPWL_MODEL_SEEDS)] ? $env(SPIPWL_MODEL_SEEDS) : 0}]
if {![string is integer -strict $sweep_count] || $sweep_count < 0 || $sweep_count > 100} {
    fail "SPIPWL_MODEL_SEEDS '$sweep_count' is not a count of 0 to 100"
}
if {$sweep_count > 0 && $mode ne "full"} {
    fail "a sweep needs the full mode"
}
if {$sweep_count > 0} {
    set mismatch_seeds {}
    for {set k 0} {$k < $sweep_count} {incr k} {
        lappend mismatch_seeds [expr {101 + $k}]
    }
} else {
    set mismatch_seeds [expr {$mode eq "full" ? {101 102 103} : {}}]
}
set patterns        {nominal even seed101 even seed102 shuffled seed103 shuffled}

# SPIPWL_MONITOR_ERROR adds a ring on the nominal stages whose monitor codes
# carry a random error of up to that many LSB, outside CI.
set monitor_error   [expr {[info exists env(SPIPWL_MONITOR_ERROR)] ? $env(SPIPWL_MONITOR_ERROR) : 0}]
if {![string is integer -strict $monitor_error] || $monitor_error < 0} {
    fail "SPIPWL_MONITOR_ERROR '$monitor_error' is not a count of LSB"
}
set residue_points  64
set settle_clocks   4
set parallel        [expr {[info exists env(SPIPWL_JOBS)] ? $env(SPIPWL_JOBS) : 2}]

# Comparator thresholds by bisection over 0 to 0.6 V in 12 steps
set bisection_steps 12
set bisection_span  0.6

# OTA sweep: the input of a resistive inverting loop of ten around the
# opened OTA, which moves the output in nearly even steps. The gate
# capacitance is read at 100 MHz, where the loop resistors are open.
set sweep_volts     0.095
set sweep_step      0.005
set test_frequency  100e6

# The mismatch sets take the nominal gain curve and sweep only near zero for
# their own offsets, because mismatch moves the offset and hardly the curve.
set mismatch_sweep  0.01

# Tracking delay levels and frequency
set track_levels    {-0.6 -0.45 -0.3 -0.15 0.0 0.15 0.3 0.45 0.6}
set track_frequency 490e3

# Ring records: 64 conversions a code for the code density, and a coherent
# near-Nyquist sine of 2039 cycles in 4096 conversions. With 16 a code the
# worst INL of one calibrated ring moved by up to 0.2 LSB between ramps,
# because each transition then carries about 0.08 LSB of noise.
set ramp_count      65536
set sine_count      4096
set sine_cycles     2039
set full_scale      1.2

# A plain FFT of the sine record must read the fit's SFDR within this, or
# the record is not coherent.
set coherence_db    3.0

# Clock limit of one calibration, with conversions stopped while it adapts
set cal_clocks      1500000

set vvp_ring  [file join $work ring.vvp]
set vvp_stage [file join $work stage.vvp]
set rtl_sources [list model/stage.sv model/ring_tb.sv rtl/sequencer.sv rtl/cal_unit.sv]
foreach path $rtl_sources {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc slurp {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Fills a deck template from benches/model with the caller's variables.
proc fill {template path} {
    set text [slurp [file join benches model $template]]
    write_file $path [uplevel 1 [list subst -nocommands -nobackslashes $text]]
}

# Value printed as "name = number" in an ngspice log
proc logged {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
        fail "$name was not measured"
    }
    return $value
}

# Columns of a wrdata table whose first column is any scale
proc read_columns {path} {
    set lines [split [string trim [slurp $path]] \n]
    set rows {}
    foreach line [lrange $lines 1 end] {
        foreach value $line {
            if {![string is double -strict $value]} {
                fail "$path has '$value'"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        fail "$path has fewer than two rows"
    }
    return $rows
}

# Header of one mismatch sample: the corner's header with mismatch on and
# its own seed.
proc mismatch_header {seed} {
    global env work
    set text [slurp $env(SIGNOFF_HEADER)]
    if {![regsub -line {^\.param MC_MM_SWITCH=0\s*$} $text {.param MC_MM_SWITCH=1} text]} {
        fail "the corner's header has no MC_MM_SWITCH=0 line"
    }
    if {![regsub -line {^\.option seed=\d+} $text ".option seed=$seed" text]} {
        fail "the corner's header has no seed option"
    }
    set path [file join $work header_seed$seed.spice]
    write_file $path $text
    return $path
}

proc includes {header files} {
    global env
    set text ".include $header\n.include $env(SIGNOFF_NETLIST)\n"
    foreach file $files {
        append text ".include [file join [pwd] $file]\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Static controls
# ------------------------------------------------------------------------------
# mdac_core controls in port order, and their levels in each phase with d = 0.
# Each net is driven by an inv_2 from its own source, so a later alter can
# change the phase.

set core_controls {smp smp_b smpe smpe_b amp amp_b ph_ref ph_ref_b ph_sh ph_sh_b dp dp_b dz dz_b dn dn_b}
set levels(amplify) {smp 0 smp_b 1 smpe 0 smpe_b 1 amp 1 amp_b 0 ph_ref 1 ph_ref_b 0
                     ph_sh 0 ph_sh_b 1 dp 0 dp_b 1 dz 1 dz_b 0 dn 0 dn_b 1}
set levels(sample)  {smp 1 smp_b 0 smpe 1 smpe_b 0 amp 0 amp_b 1 ph_ref 0 ph_ref_b 1
                     ph_sh 1 ph_sh_b 0 dp 0 dp_b 1 dz 0 dz_b 1 dn 0 dn_b 1}

proc static_drivers {prefix phase} {
    global levels vddd
    set lines {}
    foreach {name level} $levels($phase) {
        set input [expr {$level ? 0 : $vddd}]
        lappend lines "vs_${prefix}_$name ${prefix}_${name}_in 0 dc $input"
        lappend lines "x_${prefix}_$name ${prefix}_${name}_in 0 0 vddd vddd ${prefix}_$name sky130_fd_sc_hd__inv_2"
    }
    return [join $lines \n]
}

proc alters {prefix phase} {
    global levels vddd
    set lines {}
    foreach {name level} $levels($phase) {
        lappend lines "alter vs_${prefix}_$name dc = [expr {$level ? 0 : $vddd}]"
    }
    return [join $lines \n]
}

proc nets {prefix names} {
    return [join [lmap name $names {format %s_%s $prefix $name}]]
}

# ------------------------------------------------------------------------------
# Opened core and the capacitors on its summing node
# ------------------------------------------------------------------------------

set opened [file join $work mdac_core_open.spice]
if {[catch {write_file $opened [opened::core $env(SIGNOFF_NETLIST)]} message]} {
    fail $message
}
if {[catch {opened::summing_caps $env(SIGNOFF_NETLIST)} summing]} {
    fail $summing
}
set units [dict get $summing units]
set wiring [dict get $summing wiring]

# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------
# One blocks and one comparators deck for the nominal stage, and one of each
# for every mismatch set with stages A and B as separate instances, so each
# gets its own draw.

set decks {}
set sets [list nominal]
set set_stages(nominal) {a}
set set_header(nominal) $env(SIGNOFF_HEADER)
foreach seed $mismatch_seeds {
    lappend sets seed$seed
    set set_stages(seed$seed) {a b}
    set set_header(seed$seed) [mismatch_header $seed]
}

proc blocks_deck {name} {
    global work set_stages set_header opened supplies vdd vddd units sweep_volts sweep_step test_frequency mismatch_sweep
    set includes [includes $set_header($name) {}]
    set controls [static_drivers amp amplify]
    set control_nets [nets amp $::core_controls]
    set stages {}
    set unit_lines {}
    set checks "set wr_singlescale\nset wr_vecnames\n"
    set analyses {}
    set ac_lets {}
    foreach s $set_stages($name) {
        append stages [subst {
xo_$s vcm vcm ${s}_outp ${s}_outn vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm
+ $control_nets vdda 0
+ ${s}_sump ${s}_sumn ${s}_gatep ${s}_gaten ${s}_cmfb ${s}_cmfb mdac_core_open
vin_$s ${s}_ins_p ${s}_ins_n dc 0
rmid_${s}_p ${s}_ins_p vcmi 1k
rmid_${s}_n ${s}_ins_n vcmi 1k
rin_${s}_p ${s}_ins_p ${s}_gatep 100meg
rin_${s}_n ${s}_ins_n ${s}_gaten 100meg
rfb_${s}_p ${s}_gatep ${s}_outp 1g
rfb_${s}_n ${s}_gaten ${s}_outn 1g
ig_${s}_p 0 ${s}_gatep dc 0 ac 0
ig_${s}_n 0 ${s}_gaten dc 0 ac 0
l_${s}_p  ${s}_sump vcmi 1k
l_${s}_n  ${s}_sumn vcmi 1k
b_${s}_servo ${s}_servo 0 v = 'max(0, min(v(vdda), v(vbn) + 100 * ((v(${s}_outp) + v(${s}_outn)) / 2 - v(vcm))))'
l_${s}_cm ${s}_servo ${s}_cmfb 1meg
}]
        append checks "let ${s}_cm = (v(${s}_outp) + v(${s}_outn)) / 2 - v(vcm)\n"
        append checks "echo \"${s}_cm_error = \$&${s}_cm\"\n"
        set span [expr {$name eq "nominal" ? $sweep_volts : $mismatch_sweep}]
        append analyses "dc vin_$s -$span $span $sweep_step\n"
        append analyses "let ${s}_vo = v(${s}_outp) - v(${s}_outn)\n"
        append analyses "let ${s}_vg = v(${s}_gatep) - v(${s}_gaten)\n"
        append analyses "wrdata ota_${name}_$s.txt ${s}_vg ${s}_vo\n"
        append analyses "alter ig_${s}_p acmag = 0.5\nalter ig_${s}_n acmag = 0.5\nalter ig_${s}_n acphase = 180\n"
        lappend ac_lets "let ${s}_cgate = 0.5 / (2 * pi * $test_frequency * abs(v(${s}_gatep)))" \
            "echo \"${s}_cgate = \$&${s}_cgate\""

        # a copy of every MIM unit of sump, and its mirror on sumn
        set k 0
        foreach unit $units {
            lassign $unit far w l
            foreach side {p n} {
                set role [string map [list p $side] $far]
                set node u_${s}_${role}_$k
                append unit_lines "v$node $node 0 dc 0 ac 1\n"
                append unit_lines "x$node $node 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l\n"
                lappend ac_lets "let c_$node = abs(imag(i(v$node))) / (2 * pi * $test_frequency)" \
                    "echo \"c_$node = \$&c_$node\""
            }
            incr k
        }
    }
    set analyses "$checks$analyses"
    append analyses "ac lin 1 $test_frequency $test_frequency\n"
    append analyses [join $ac_lets \n]
    fill blocks.sp [file join $work blocks_$name.sp]
    return [file join $work blocks_$name.sp]
}

proc comparators_deck {name} {
    global work set_stages set_header vdd vddd period bisection_steps bisection_span
    set includes [includes $set_header($name) {}]
    set strobe_period $period
    set strobe_width [expr {$strobe_period / 2 - 0.1e-9}]
    set stop [expr {$strobe_period + 20e-9}]
    set stages {}
    set saves {}
    set bisection "setplot const\n"
    foreach s $set_stages($name) {
        append stages [subst {
xsel_thp_$s thp ${s}_thh_p vddd 0 vdda 0 tg
xsel_cmp_$s vcm ${s}_thh_p 0 vddd vdda 0 tg
xsel_thn_$s thn ${s}_thh_n vddd 0 vdda 0 tg
xsel_cmn_$s vcm ${s}_thh_n 0 vddd vdda 0 tg
}]
        foreach which {hi lo} {
            set node ${s}_$which
            set thresholds [expr {$which eq "hi" ? "${s}_thh_p ${s}_thh_n" : "thn thp"}]
            append stages [subst {
v${node}_p ${node}_ps 0 dc 0.9
r${node}_p ${node}_ps ${node}_inp 1k
v${node}_n ${node}_ns 0 dc 0.9
r${node}_n ${node}_ns ${node}_inn 1k
x${node}_cp ${node}_inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
x${node}_cn ${node}_inn 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
x$node ${node}_inp ${node}_inn $thresholds strobe ${node}_p ${node}_n vdda 0 comparator
}]
        }
        lappend saves v(${s}_hi_p) v(${s}_hi_n) v(${s}_lo_p) v(${s}_lo_n)
    }
    lappend saves v(thp) v(thn)
    set saves [join $saves]

    # hi asserts hi_p above its threshold, lo asserts lo_n below minus its own.
    # All comparators of the deck are searched in the same runs.
    set keys {}
    foreach s $set_stages($name) {
        foreach {which sign} {hi 1 lo -1} {
            lappend keys [list $s $which $sign]
            append bisection "let low_${s}_$which = 0\nlet high_${s}_$which = $bisection_span\nlet fails_${s}_$which = 0\n"
        }
    }
    for {set step 0} {$step < $bisection_steps} {incr step} {
        foreach entry $keys {
            lassign $entry s which sign
            set key ${s}_$which
            append bisection "let middle_$key = (low_$key + high_$key) / 2\n"
            append bisection "let plus_$key = 0.9 + $sign * middle_$key / 2\n"
            append bisection "let minus_$key = 0.9 - $sign * middle_$key / 2\n"
            append bisection "alter v${key}_p dc = plus_$key\nalter v${key}_n dc = minus_$key\n"
        }
        append bisection "tran 100p $stop 0 0.5n\nlet last = length(time) - 1\n"
        foreach entry $keys {
            lassign $entry s which
            foreach output {p n} {
                append bisection "let out_$output = v(${s}_${which}_$output)\[last\]\n"
                append bisection "set ${s}_${which}_$output = \"\$&out_$output\"\n"
            }
        }
        append bisection "set runplot = \"\$curplot\"\nsetplot const\ndestroy \$runplot\n"
        foreach entry $keys {
            lassign $entry s which
            set key ${s}_$which
            set on [expr {$which eq "hi" ? "\$${key}_p" : "\$${key}_n"}]
            append bisection "if (\$${key}_p > $vdd / 2) = (\$${key}_n > $vdd / 2)\n  let fails_$key = fails_$key + 1\nend\n"
            append bisection "if $on > $vdd / 2\n  let high_$key = middle_$key\nelse\n  let low_$key = middle_$key\nend\n"
        }
    }
    foreach entry $keys {
        lassign $entry s which sign
        set key ${s}_$which
        append bisection "let threshold_$key = $sign * (low_$key + high_$key) / 2\n"
        append bisection "echo \"threshold_$key = \$&threshold_$key\"\n"
        append bisection "echo \"fails_$key = \$&fails_$key\"\n"
    }
    append bisection "op\nlet ladder = v(thp) - v(thn)\necho \"ladder_volts = \$&ladder\"\n"
    fill comparators.sp [file join $work comparators_$name.sp]
    return [file join $work comparators_$name.sp]
}

foreach name $sets {
    lappend decks [blocks_deck $name] [comparators_deck $name]
}

# ------------------------------------------------------------------------------
# Noise, settling and tracking decks (nominal)
# ------------------------------------------------------------------------------

set includes [includes $env(SIGNOFF_HEADER) {}]
set controls "[static_drivers a amplify]\n[static_drivers b sample]"
set a_controls [nets a $core_controls]
set b_controls [nets b $core_controls]
set amplify [alters a amplify]
set sample [alters a sample]
fill noise.sp [file join $work noise.sp]
lappend decks [file join $work noise.sp]

# Settling: the input alternates between +-0.14 V, so the residue swings
# between +-0.28 V, and the last amplify phase of stage A is read.
set settle_periods 4
set changes {}
for {set k 0} {$k < $settle_periods} {incr k} {
    lappend changes [list [expr {($k + 0.25) * $period}] [expr {$k % 2 ? 0.14 : -0.14}]]
}
set amplify_start [expr {$settle_periods * $period + 3e-9}]
set amplify_end   [expr {$settle_periods * $period + $period / 2 - 0.5e-9}]
set start [expr {$settle_periods * $period - 2e-9}]
set stop  [expr {$amplify_end + 0.5e-9}]
set includes [includes $env(SIGNOFF_HEADER) {}]
set input [decks::input [decks::staircase $changes]]
regsub -all {vinp\y} $input inp input
regsub -all {vinn\y} $input inn input
set phases [phases::drivers $period $vddd]
fill settle.sp [file join $work settle.sp]
lappend decks [file join $work settle.sp]

# Tracking delay against level, stage A held in its sampling phase
set includes [includes $env(SIGNOFF_HEADER) {spice/mdac_stage.spice spice/frontend.spice}]
set controls "[static_drivers a sample]\n[static_drivers b sample]"
set a_controls [nets a {smp smp_b smpe smpe_b amp amp_b ph_ref ph_ref_b ph_sh ph_sh_b}]
set b_controls [nets b $core_controls]
set level_analyses {}
set k 0
foreach level $track_levels {
    append level_analyses "alter vinp_src dc = [expr {0.9 + $level / 2}]\n"
    append level_analyses "alter vinn_src dc = [expr {0.9 - $level / 2}]\n"
    append level_analyses "ac lin 1 $track_frequency $track_frequency\n"
    append level_analyses "let delay_$k = -cph(v(ainp) - v(ainn)) / (2 * pi * $track_frequency)\n"
    append level_analyses "echo \"track_delay_$k = \$&delay_$k\"\n"
    incr k
}
fill track.sp [file join $work track.sp]
lappend decks [file join $work track.sp]

# ------------------------------------------------------------------------------
# Comparator thresholds
# ------------------------------------------------------------------------------
# The final bit's threshold is the upper comparator's own offset at 0 V.

proc thresholds {name s} {
    global work bisection_span
    set log [slurp [file join $work comparators_$name.log]]
    set result [dict create]
    foreach which {hi lo} {
        if {[logged $log fails_${s}_$which] != 0} {
            fail "$name stage $s: comparator $which gave both or neither output in a bisection run"
        }
        set level [logged $log threshold_${s}_$which]
        if {abs($level) < 1e-3 || abs($level) > $bisection_span - 1e-3} {
            fail "$name stage $s: comparator $which threshold $level V lies at the end of its search"
        }
        dict set result $which $level
    }
    set ladder [logged $log ladder_volts]
    dict set result ladder $ladder
    dict set result final [expr {[dict get $result hi] - $ladder}]
    return $result
}

# ------------------------------------------------------------------------------
# Transistor residue deck
# ------------------------------------------------------------------------------
# Stage A into stage B as its load, the input held through one sampling phase
# per point and the residue read 1 ns before the amplify phase ends.

# The points cover full scale evenly but keep 20 mV from each comparator
# threshold, the model's own and the nominal +-150 mV, where a decision hangs
# on a few millivolts of kickback that the comparator deck does not carry.
# The thresholds come from the nominal comparator deck, run first.
if {[catch {jobs::run [list [file join $work comparators_nominal.sp]] 1} cpu_first]} {
    fail $cpu_first
}
set nominal_limits [thresholds nominal a]
set guard 0.02
set hi [dict get $nominal_limits hi]
set lo [dict get $nominal_limits lo]
set allowed [list \
    [list -0.59 [expr {min($lo, -0.15) - $guard}]] \
    [list [expr {max($lo, -0.15) + $guard}] [expr {min($hi, 0.15) - $guard}]] \
    [list [expr {max($hi, 0.15) + $guard}] 0.59]]
set length 0.0
foreach span $allowed {
    lassign $span from to
    if {$to <= $from} {
        fail "no room for residue points between [format %.3f $from] and [format %.3f $to] V"
    }
    set length [expr {$length + $to - $from}]
}
set residue_inputs {}
for {set k 0} {$k < $residue_points} {incr k} {
    set position [expr {$length * $k / ($residue_points - 1.0)}]
    foreach span $allowed {
        lassign $span from to
        if {$position <= $to - $from + 1e-12} {
            lappend residue_inputs [expr {$from + min($position, $to - $from)}]
            break
        }
        set position [expr {$position - ($to - $from)}]
    }
}
if {[llength $residue_inputs] != $residue_points} {
    fail "[llength $residue_inputs] residue points, not $residue_points"
}
set changes {}
set reads {}
set k 0
foreach volts $residue_inputs {
    set cycle [expr {$settle_clocks + $k}]
    lappend changes [list [expr {($cycle + 0.25) * $period}] $volts]
    lappend reads [list [expr {($cycle + 1.5) * $period - 1e-9}] $volts]
    incr k
}
set includes [decks::includes {spice/mdac_stage.spice spice/frontend.spice}]
set sources [decks::sources $vdd $vddd]
set input [decks::input [decks::staircase $changes]]
set controls "[decks::control trk $vddd {{0 1}}]\n[decks::control fin $vddd {{0 0}}]"
set phases [phases::drivers $period $vddd]
set transient [decks::transient [expr {[lindex $reads end 0] + 2e-9}] \
    {v(aoutp) v(aoutn) v(hia) v(loa)} residue.txt]
set decks [lsearch -all -inline -not $decks *comparators_nominal.sp]
if {$mode eq "full"} {
    fill residue.sp [file join $work residue.sp]

    # Longest first
    set decks [linsert $decks 0 [file join $work residue.sp]]
}
if {[catch {jobs::run $decks $parallel} cpu]} {
    fail $cpu
}
set cpu [dict merge $cpu $cpu_first]

# ------------------------------------------------------------------------------
# Capacitors and OTA transfer of each stage
# ------------------------------------------------------------------------------
# Charge at sump in the amplify phase gives C_fb Vo = C_in Vi - C_dac Vd +
# C_tot Vs, with Vs the differential summing-node voltage. Wiring to the
# other side's nets enters with the opposite sign, and the coupling between
# the summing nodes twice.

set grid_count 121

proc stage_parameters {name s} {
    global work wiring units grid_count
    set log [slurp [file join $work blocks_$name.log]]
    set values [dict create]
    foreach key {vref_volts vcm_volts vcmi_volts} {
        dict set values $key [logged $log $key]
    }
    set error [logged $log ${s}_cm_error]
    if {abs($error) > 0.01} {
        fail "stage $s of $name: the output common mode sits [expr {1e3 * $error}] mV off vcm"
    }

    set total(b1) 0.0
    set total(b2) 0.0
    set total(all) 0.0
    set k 0
    foreach unit $units {
        lassign $unit far
        set kind [string range $far 0 1]
        foreach side {p n} {
            set role [string map [list p $side] $far]
            set farads [logged $log c_u_${s}_${role}_$k]
            set total($kind) [expr {$total($kind) + $farads / 2}]
        }
        incr k
    }
    set w [lmap net {b1p outp b2p b1n outn b2n sumn ground} {dict get $wiring $net}]
    lassign $w b1p outp b2p b1n outn b2n sumn ground
    set gate [logged $log ${s}_cgate]
    set c_fb  [expr {$total(b1) + $b1p + $outp - $b1n - $outn}]
    set c_dac [expr {$total(b2) + $b2p - $b2n}]
    set c_in  [expr {$total(b1) + $total(b2) + $b1p + $b2p - $b1n - $b2n}]
    set c_tot [expr {$total(b1) + $total(b2) + $b1p + $outp + $b2p + $b1n + $outn + $b2n
                     + 2 * $sumn + $ground + $gate}]
    dict set values c_fb $c_fb
    dict set values c_dac $c_dac
    dict set values c_in $c_in
    dict set values c_tot $c_tot
    dict set values c_gate $gate
    dict set values gain [expr {$c_in / $c_fb}]
    dict set values dac_gain [expr {$c_dac / $c_fb}]
    set beta [expr {$c_fb / $c_tot}]
    dict set values beta $beta

    # Summing-node voltage e(Vo) that holds each output, from the gate sweep.
    # The curve e1 = e - e0 is the nominal stage's for every set.
    set rows [read_columns [file join $work ota_${name}_$s.txt]]
    set own [lsort -real -index 0 [lmap row $rows {list [lindex $row 2] [lindex $row 1]}]]
    set e0 [interpolate $own 0.0]
    if {$name eq "nominal"} {
        set pairs $own
        set shape_zero $e0
    } else {
        set nominal_rows [read_columns [file join $work ota_nominal_a.txt]]
        set pairs [lsort -real -index 0 [lmap row $nominal_rows {list [lindex $row 2] [lindex $row 1]}]]
        set shape_zero [interpolate $pairs 0.0]
    }
    set vo_min [lindex $pairs 0 0]
    set vo_max [lindex $pairs end 0]
    if {$vo_min > -0.6 || $vo_max < 0.6} {
        fail "stage $s of $name: the gate sweep reaches only $vo_min to $vo_max V"
    }
    set slope [expr {([interpolate $pairs 1e-3] - [interpolate $pairs -1e-3]) / 2e-3}]
    dict set values ota_gain_db [expr {20 * log10(1.0 / abs($slope))}]
    dict set values offset [expr {$c_tot / $c_in * $e0}]
    dict set values ota_offset $e0
    dict set values output_min $vo_min
    dict set values output_max $vo_max

    # h(Vo) = G (e1 / beta) / (Vo - e1 / beta), its limit at Vo = 0 from the slope
    set gain [dict get $values gain]
    set curve {}
    set low  [expr {$vo_min + 0.002}]
    set high [expr {$vo_max - 0.002}]
    for {set k 0} {$k < $grid_count} {incr k} {
        set vo [expr {$low + ($high - $low) * $k / ($grid_count - 1.0)}]
        if {abs($vo) < 2e-3} {
            set ratio [expr {$slope / $beta}]
            set h [expr {$gain * $ratio / (1 - $ratio)}]
        } else {
            set e1 [expr {[interpolate $pairs $vo] - $shape_zero}]
            set h [expr {$gain * ($e1 / $beta) / ($vo - $e1 / $beta)}]
        }
        lappend curve [list $vo $h]
    }
    dict set values curve $curve
    return $values
}

# Linear interpolation in a list of {x y} sorted by x
proc interpolate {pairs x} {
    set count [llength $pairs]
    if {$x <= [lindex $pairs 0 0]} { return [lindex $pairs 0 1] }
    if {$x >= [lindex $pairs end 0]} { return [lindex $pairs end 1] }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $pairs $middle 0] <= $x} { set low $middle } else { set high $middle }
    }
    lassign [lindex $pairs $low] x0 y0
    lassign [lindex $pairs $high] x1 y1
    return [expr {$x1 > $x0 ? $y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0) : $y0}]
}

# ------------------------------------------------------------------------------
# Noise, settling and tracking
# ------------------------------------------------------------------------------

set log [slurp [file join $work noise.log]]
set noise_amplify [expr {1e-6 * [logged $log amplify_noise_uv]}]
set noise_sample  [expr {1e-6 * [logged $log sample_noise_uv]}]

# Time constant from the error at 15 and 30 ns into the amplify phase against
# its end, and slew rate from the steepest 0.5 ns in its first 12 ns.
set table [waveform::read_table [file join $work settle.txt]]
proc residue_at {times} {
    global table
    return [lmap p [waveform::sample $table v_aoutp $times] n [waveform::sample $table v_aoutn $times] {
        expr {$p - $n}
    }]
}
lassign [residue_at [list [expr {$amplify_start + 15e-9}] [expr {$amplify_start + 30e-9}] \
    [expr {$amplify_end - 1e-9}] [expr {$amplify_start + 0.5e-9}]]] first second final initial
if {($final - $first) * ($final - $second) <= 0 || abs($final - $second) >= abs($final - $first)} {
    fail "settling is not monotonic: $first, $second, $final V"
}
set tau [expr {15e-9 / log(($final - $first) / ($final - $second))}]
set slew 0.0
for {set t $amplify_start} {$t < $amplify_start + 12e-9} {set t [expr {$t + 0.25e-9}]} {
    lassign [residue_at [list $t [expr {$t + 0.5e-9}]]] v0 v1
    set slew [expr {max($slew, abs($v1 - $v0) / 0.5e-9)}]
}
set amplify_time [expr {$period / 2 - 3.5e-9}]

set log [slurp [file join $work track.log]]
set track_table {}
set k 0
foreach level $track_levels {
    lappend track_table [list $level [expr {1e9 * [logged $log track_delay_$k]}]]
    incr k
}
set track_path [file join $work track_delay.txt]
write_file $track_path [join $track_table \n]

# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

proc parameter_file {name s values thresholds} {
    global work corner tau slew amplify_time noise_sample noise_amplify
    set path [file join $work stage_${name}_$s.par]
    set lines [list "# stage $s, $name set, model bench at $corner"]
    foreach {key value} [list \
        gain            [dict get $values gain] \
        dac_gain        [dict get $values dac_gain] \
        offset          [dict get $values offset] \
        vref            [dict get $values vref_volts] \
        threshold_hi    [dict get $thresholds hi] \
        threshold_lo    [dict get $thresholds lo] \
        threshold_final [dict get $thresholds final] \
        tau             $tau \
        slew            $slew \
        amplify_time    $amplify_time \
        noise_sample    $noise_sample \
        noise_amplify   $noise_amplify] {
        lappend lines [format "%-16s %.9g" $key $value]
    }
    foreach point [dict get $values curve] {
        lappend lines [format "curve %.6f %.9g" {*}$point]
    }
    write_file $path [join $lines \n]
    return $path
}

foreach name $sets {
    foreach s $set_stages($name) {
        set values($name,$s) [stage_parameters $name $s]
        set limits($name,$s) [thresholds $name $s]
        set parameters($name,$s) [parameter_file $name $s $values($name,$s) $limits($name,$s)]
    }
}
set parameters(nominal,b) $parameters(nominal,a)

set nominal $values(nominal,a)
puts [format "cap_feedback_ff = %.2f" [expr {1e15 * [dict get $nominal c_fb]}]]
puts [format "cap_dac_ff = %.2f" [expr {1e15 * [dict get $nominal c_dac]}]]
puts [format "cap_summing_ff = %.2f" [expr {1e15 * [dict get $nominal c_tot]}]]
puts [format "cap_gate_ff = %.2f" [expr {1e15 * [dict get $nominal c_gate]}]]
puts [format "feedback_factor = %.4f" [dict get $nominal beta]]
puts [format "stage_gain = %.5f" [dict get $nominal gain]]
puts [format "dac_gain = %.5f" [dict get $nominal dac_gain]]
puts [format "ota_gain_db = %.2f" [dict get $nominal ota_gain_db]]
puts [format "ota_offset_mv = %.4f" [expr {1e3 * [dict get $nominal ota_offset]}]]
puts [format "vref_core_v = %.5f" [dict get $nominal vref_volts]]
puts [format "output_swing_v = %.4f" [expr {min(-[dict get $nominal output_min], [dict get $nominal output_max])}]]
puts [format "threshold_hi_mv = %.1f" [expr {1e3 * [dict get $limits(nominal,a) hi]}]]
puts [format "threshold_lo_mv = %.1f" [expr {1e3 * [dict get $limits(nominal,a) lo]}]]
puts [format "tau_ns = %.3f" [expr {1e9 * $tau}]]
puts [format "slew_v_per_us = %.1f" [expr {1e-6 * $slew}]]
puts [format "settle_start_mv = %.1f" [expr {1e3 * $initial}]]
puts [format "noise_sample_uv = %.1f" [expr {1e6 * $noise_sample}]]
puts [format "noise_amplify_uv = %.1f" [expr {1e6 * $noise_amplify}]]
set delays [lmap point $track_table {lindex $point 1}]
puts [format "track_delay_ns = %.4f" [lindex $delays [expr {[llength $delays] / 2}]]]
puts [format "track_delay_spread_ps = %.2f" \
    [expr {1e3 * ([tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays])}]]
foreach name [lrange $sets 1 end] {
    foreach s {a b} {
        puts [format "%s_%s: gain %.5f, offset %+.3f mV, thresholds %+.1f %+.1f mV" $name $s \
            [dict get $values($name,$s) gain] [expr {1e3 * [dict get $values($name,$s) offset]}] \
            [expr {1e3 * [dict get $limits($name,$s) hi]}] [expr {1e3 * [dict get $limits($name,$s) lo]}]]
    }
}

# ------------------------------------------------------------------------------
# Residue: model against transistors
# ------------------------------------------------------------------------------

proc run_timed {name args} {
    global work cpu
    set seconds_file [file join $work $name.cpu]
    if {[catch {exec /usr/bin/time -f {%U %S} -o $seconds_file {*}$args 2>@1} output]} {
        fail "$name failed: $output"
    }
    set times [lindex [split [string trim [slurp $seconds_file]] \n] end]
    dict set cpu $name [expr {[lindex $times 0] + [lindex $times 1]}]
    return $output
}

if {$mode eq "full"} {
    set table [waveform::read_table [file join $work residue.txt]]
    set times [lmap read $reads {lindex $read 0}]
    set transistor {}
    foreach p [waveform::sample $table v_aoutp $times] n [waveform::sample $table v_aoutn $times] \
            h [waveform::sample $table v_hia $times] l [waveform::sample $table v_loa $times] volts $residue_inputs {
        if {$h > $vddd / 2 && $l > $vddd / 2} {
            fail "the transistor stage decided hi and lo at $volts V"
        }
        lappend transistor [list [expr {($h > $vddd / 2) - ($l > $vddd / 2)}] [expr {$p - $n}]]
    }

    run_timed iverilog_stage iverilog -g2012 -o $vvp_stage model/stage.sv model/stage_tb.sv
    set points_path [file join $work residue_inputs.txt]
    write_file $points_path [join $residue_inputs \n]
    set model_path [file join $work residue_model.txt]
    run_timed vvp_stage vvp -n $vvp_stage +parameters=$parameters(nominal,a) +points=$points_path +out=$model_path
    set model_rows [split [string trim [slurp $model_path]] \n]
    if {[llength $model_rows] != $residue_points} {
        fail "the model gave [llength $model_rows] residues for $residue_points points"
    }

    set worst 0.0
    set lines [list "# model bench, corner $corner: stage A residue at $residue_points inputs" \
        "# vin_mv transistor_residue_mv model_residue_mv"]
    foreach volts $residue_inputs entry $transistor row $model_rows {
        lassign $entry d_transistor r_transistor
        lassign $row - d_model r_model
        set error [expr {1e3 * abs($r_model - $r_transistor)}]
        set worst [expr {max($worst, $error)}]
        puts [format "residue %+.5f V: transistor d %+d %+.5f V, model d %+d %+.5f V, error %.3f mV" \
            $volts $d_transistor $r_transistor $d_model $r_model $error]
        lappend lines [format "%.3f %.4f %.4f" [expr {1e3 * $volts}] [expr {1e3 * $r_transistor}] [expr {1e3 * $r_model}]]
    }
    write_file [file join $work residue.dat] [join $lines \n]
}

# ------------------------------------------------------------------------------
# Ring in Icarus
# ------------------------------------------------------------------------------

run_timed iverilog_ring iverilog -g2012 -o $vvp_ring {*}$rtl_sources

# Stages free of error for the calibration's own floor: the corner's
# settling and noise, with ideal gains, no offset, a flat curve over the
# nominal swing and the nominal +-150 mV thresholds. The reference is half
# the monitor's full scale, 0.6 V, and not the 0.5985 V that reaches the
# core, because a stage of gain 2 on the lower reference ends 0.25 % short of
# the monitor's range, and stretching half-LSB raw levels over that gap
# costs a sawtooth of half an LSB in the INL whatever the calibration does.
proc ideal_parameter_file {} {
    global work corner nominal tau slew amplify_time noise_sample noise_amplify
    set path [file join $work stage_ideal.par]
    set lines [list "# stage free of error, model bench at $corner"]
    foreach {key value} [list \
        gain            2.0 \
        dac_gain        1.0 \
        offset          0.0 \
        vref            0.6 \
        threshold_hi    0.15 \
        threshold_lo    -0.15 \
        threshold_final 0.0 \
        tau             $tau \
        slew            $slew \
        amplify_time    $amplify_time \
        noise_sample    $noise_sample \
        noise_amplify   $noise_amplify] {
        lappend lines [format "%-16s %.9g" $key $value]
    }
    set curve [dict get $nominal curve]
    lappend lines [format "curve %.6f 0" [lindex $curve 0 0]] [format "curve %.6f 0" [lindex $curve end 0]]
    write_file $path [join $lines \n]
    return $path
}

# Ring cases: {name kind set pattern noise_seed extra_plusargs}. Kind ci
# enters the figures of the rows, floor and monitor have their own.
set cases {}
set seed 1
foreach name $sets {
    if {$sweep_count > 0} {
        foreach pattern {even shuffled} {
            lappend cases [list ${name}_$pattern ci $name $pattern $seed {}]
            incr seed
        }
    } else {
        lappend cases [list $name ci $name [dict get $patterns $name] $seed {}]
        incr seed
    }
}
if {$mode eq "full" && $sweep_count == 0} {
    set parameters(ideal,a) [ideal_parameter_file]
    set parameters(ideal,b) $parameters(ideal,a)
    lappend cases [list floor_even floor ideal even 21 {}] [list floor_shuffled floor ideal shuffled 22 {}]
}
if {$monitor_error > 0} {
    lappend cases [list monitor_error monitor nominal even 31 [list +monitor_error=$monitor_error]]
}

# Every ring runs in the foreground through xargs, at most `parallel` at
# once, so that its CPU time is counted.
proc run_rings {cases} {
    global work vvp_ring parameters track_path ramp_count sine_count sine_cycles cal_clocks parallel cpu
    set scripts {}
    foreach entry $cases {
        lassign $entry name kind set pattern seed extra
        set command [list vvp -n $vvp_ring +stage_a=$parameters($set,a) +stage_b=$parameters($set,b) \
            +track=$track_path +ramp=[file join $work ramp_$name.txt] +sine=[file join $work sine_$name.txt] \
            +seed=$seed +pattern=$pattern +ramp_count=$ramp_count +sine_count=$sine_count \
            +sine_cycles=$sine_cycles +cal_clocks=$cal_clocks {*}$extra]
        set stem [file join $work ring_$name]
        file delete -force $stem.out $stem.cpu $stem.status
        write_file $stem.sh "[join $command] > $stem.out 2>&1"
        lappend scripts $stem
    }
    set one {/usr/bin/time -f '%U %S' -o "$1.cpu" sh "$1.sh"; echo $? > "$1.status"}
    catch {exec xargs -d \n -n 1 -P $parallel sh -c $one sh << [join $scripts \n] 2>@ stderr} message
    set outputs [dict create]
    foreach stem $scripts entry $cases {
        set name [lindex $entry 0]
        if {![file exists $stem.status] || [string trim [slurp $stem.status]] ne "0"} {
            set text [expr {[file exists $stem.out] ? [slurp $stem.out] : $message}]
            fail "ring $name failed:\n$text"
        }
        set times [lindex [split [string trim [slurp $stem.cpu]] \n] end]
        if {[llength $times] != 2 || ![string is double -strict [lindex $times 0]]} {
            fail "ring $name left no CPU time"
        }
        dict set cpu ring_$name [expr {[lindex $times 0] + [lindex $times 1]}]
        dict set outputs $name [slurp $stem.out]
    }
    return $outputs
}

proc read_record {path} {
    set codes {}
    set raws {}
    set inputs {}
    foreach line [split [string trim [slurp $path]] \n] {
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 2]]} {
            fail "$path has '$line'"
        }
        lappend codes [lindex $line 0]
        lappend raws [scan [lindex $line 1] %x]
        lappend inputs [lindex $line 2]
    }
    return [list $codes $raws $inputs]
}

proc ideal_codes {raws} {
    set fits [recovery::ideal_fits]
    return [lmap raw $raws {recovery::code_of [recovery::recover_volts $raw $fits]}]
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\d+)\\s*\$" $output -> value]} {
        return -code error $name
    }
    return $value
}

# Measures one ring. The INL and DNL take the end codes 0 and 1023, and the
# INL over the codes reached is kept beside it to tell the lost range from
# the curvature.
proc measure_ring {entry output} {
    global work full_scale coherence_db
    lassign $entry name kind set pattern
    set result [dict create name $name kind $kind set $set pattern $pattern]
    foreach key {cal_fail cal_busy calibration_clocks evaluations metric_best} {
        if {[catch {printed $output $key} value]} {
            fail "ring $name printed no $key:\n$output"
        }
        dict set result $key $value
    }

    lassign [read_record [file join $work ramp_$name.txt]] codes raws inputs
    set ideal [ideal_codes $raws]
    if {[catch {
        set after [linearity::code_density $codes 10]
        set reached [linearity::code_density $codes 10 -reached]
        set before [linearity::code_density $ideal 10]
        set transfer [linearity::transfer $codes $inputs 10 $full_scale]
        set transfer_before [linearity::transfer $ideal $inputs 10 $full_scale]
    } message]} {
        fail "ring $name: $message"
    }
    set lost [dict get $after lost]
    dict set result density $after
    dict set result inl [expr {abs([lindex [dict get $after inl_worst] 1])}]
    dict set result dnl [expr {abs([lindex [dict get $after dnl_worst] 1])}]
    dict set result inl_reached [expr {abs([lindex [dict get $reached inl_worst] 1])}]
    dict set result inl_before [expr {abs([lindex [dict get $before inl_worst] 1])}]
    dict set result missing [llength [dict get $after missing]]
    dict set result lost [llength $lost]
    dict set result lost_low [llength [lmap code $lost {if {$code >= 512} continue; set code}]]
    dict set result lost_before [llength [dict get $before lost]]
    dict set result offset [dict get $transfer offset_lsb]
    dict set result gain_error [expr {100 * [dict get $transfer gain_error]}]
    dict set result low_code [dict get $transfer low_code]
    dict set result high_code [dict get $transfer high_code]
    dict set result offset_before [dict get $transfer_before offset_lsb]
    dict set result gain_error_before [expr {100 * [dict get $transfer_before gain_error]}]
    dict set result changed [expr {$codes ne $ideal}]

    # Range of inputs between the saturated raw codes, all decisions low and
    # all high, in LSB of the monitor's transfer
    set bottom [scan 2aaaa %x]
    set top [scan 55555 %x]
    set range_low ""
    set range_high ""
    foreach raw $raws value $inputs {
        if {$range_low eq "" && $raw != $bottom} {
            set range_low $value
        }
        if {$range_high eq "" && $raw == $top} {
            set range_high $value
        }
    }
    if {$range_low eq "" || $range_high eq "" || [lindex $raws 0] != $bottom} {
        fail "ring $name: the ramp does not saturate the raw code at both ends"
    }
    dict set result range_low $range_low
    dict set result range_high $range_high
    dict set result range_codes [expr {($range_high - $range_low) / $full_scale * 1024}]

    lassign [read_record [file join $work sine_$name.txt]] codes raws
    if {[catch {
        set fit [spectrum::sine_fit $codes 1e6]
        set fit_before [spectrum::sine_fit [ideal_codes $raws] 1e6]
        set plain [spectrum::plain_spectrum $codes]
    } message]} {
        fail "ring $name: $message"
    }
    if {abs([dict get $plain sfdr_db] - [dict get $fit sfdr_db]) > $coherence_db} {
        fail [format "ring %s: the plain FFT reads an SFDR of %.2f dB against %.2f dB from the fit, so the sine record is not coherent" \
            $name [dict get $plain sfdr_db] [dict get $fit sfdr_db]]
    }
    dict set result codes $codes
    dict set result sndr [dict get $fit sndr_db]
    dict set result sfdr [dict get $fit sfdr_db]
    dict set result spur_khz [expr {1e-3 * [dict get $fit spur_frequency]}]
    dict set result sfdr_fft [dict get $plain sfdr_db]
    dict set result spur_bin [dict get $plain spur_bin]
    dict set result sndr_before [dict get $fit_before sndr_db]
    dict set result sfdr_before [dict get $fit_before sfdr_db]
    return $result
}

set outputs [run_rings $cases]
set results [dict create]
foreach entry $cases {
    set name [lindex $entry 0]
    set result [measure_ring $entry [dict get $outputs $name]]
    dict set results $name $result
    dict with result {
        puts [format "ring %s (%s, %s pattern): inl %.3f LSB (before %.3f), over codes reached %.3f, dnl %.3f LSB, %d missing, %d end codes lost (%d low, %d high; before %d), offset %+.2f LSB (before %+.2f), gain error %+.3f %% (before %+.3f), full scale at codes %.2f and %.2f, raw code saturated below %+.4f V and above %+.4f V (%.1f codes), sndr %.2f dB (before %.2f), sfdr %.2f dB (before %.2f, plain FFT %.2f at bin %d), spur at %.1f kHz, cal_fail %d, cal_busy %d after %d clocks and %d evaluations, metric_best %d, vector %s" \
            $name $set $pattern $inl $inl_before $inl_reached $dnl $missing $lost $lost_low [expr {$lost - $lost_low}] \
            $lost_before $offset $offset_before $gain_error $gain_error_before $low_code $high_code \
            $range_low $range_high $range_codes \
            $sndr $sndr_before $sfdr $sfdr_before $sfdr_fft $spur_bin $spur_khz $cal_fail $cal_busy \
            $calibration_clocks $evaluations $metric_best [expr {$changed ? "changed" : "kept"}]]
    }
}

# ------------------------------------------------------------------------------
# Worst set and data files
# ------------------------------------------------------------------------------

proc of_kind {results kind} {
    return [dict filter $results script {name entry} {expr {[dict get $entry kind] eq $kind}}]
}

proc worst_of {results key sense} {
    set best ""
    dict for {name entry} $results {
        set value [dict get $entry $key]
        if {$sense eq "abs"} {
            set better [expr {$best eq "" || abs($value) > abs([lindex $best 1])}]
        } else {
            set better [expr {$best eq "" || ($sense eq "max" ? $value > [lindex $best 1] : $value < [lindex $best 1])}]
        }
        if {$better} {
            set best [list $name $value]
        }
    }
    return $best
}

set ci [of_kind $results ci]
dict for {name entry} $ci {
    dict set ci $name inl_gain [expr {[dict get $entry inl_before] - [dict get $entry inl]}]
    dict set ci $name sndr_gain [expr {[dict get $entry sndr] - [dict get $entry sndr_before]}]
}

puts "calibration, set by set (INL in LSB, SNDR in dB, gain = improvement):"
puts [format "  %-18s %-9s %10s %10s %10s %10s %10s %10s" set pattern inl_before inl inl_gain sndr_before sndr sndr_gain]
dict for {name entry} $ci {
    dict with entry {
        puts [format "  %-18s %-9s %10.3f %10.3f %+10.3f %10.2f %10.2f %+10.2f" \
            $name $pattern $inl_before $inl $inl_gain $sndr_before $sndr $sndr_gain]
    }
}

lassign [worst_of $ci inl max] inl_set inl
lassign [worst_of $ci inl_before max] - inl_before
lassign [worst_of $ci inl_reached max] - inl_reached
lassign [worst_of $ci inl_gain min] - inl_gain
lassign [worst_of $ci sndr min] sndr_set sndr
lassign [worst_of $ci sndr_before min] - sndr_before
lassign [worst_of $ci sndr_gain min] - sndr_gain
lassign [worst_of $ci sfdr min] sfdr_set sfdr
lassign [worst_of $ci cal_fail max] - cal_fail
lassign [worst_of $ci cal_busy max] - cal_busy
lassign [worst_of $ci lost max] - lost
lassign [worst_of $ci lost_low max] - lost_low
set high_losses [dict map {name entry} $ci {expr {[dict get $entry lost] - [dict get $entry lost_low]}}]
set lost_high [tcl::mathfunc::max {*}[dict values $high_losses]]
lassign [worst_of $ci range_codes min] - range_codes
lassign [worst_of $ci missing max] - missing
lassign [worst_of $ci evaluations max] - evaluations
lassign [worst_of $ci offset abs] - offset
lassign [worst_of $ci gain_error abs] - gain_error

set density [dict get $ci $inl_set density]
set lines [list "# model bench, corner $corner: code density after calibration, set $inl_set (worst INL), end codes 0 and 1023" \
    "# code dnl_lsb inl_lsb"]
for {set code 0} {$code < 1024} {incr code} {
    set dnl [expr {[dict exists $density dnl $code] ? [dict get $density dnl $code] : 0.0}]
    set inl_code [expr {[dict exists $density inl $code] ? [dict get $density inl $code] : 0.0}]
    lappend lines [format "%d %.4f %.4f" $code $dnl $inl_code]
}
write_file [file join $work inl.dat] [join $lines \n]

# Spectrum of the worst-SNDR set, rectangular window on its coherent record
set codes [dict get $ci $sndr_set codes]
set mean [expr {[tcl::mathop::+ {*}$codes] / double([llength $codes])}]
lassign [spectrum::fft [lmap code $codes {expr {$code - $mean}}]] re im
set count [llength $re]
set lines [list "# model bench, corner $corner: output spectrum after calibration, set $sndr_set (worst SNDR), $sine_cycles cycles in $sine_count conversions" \
    "# frequency_hz power_dbfs"]
for {set k 1} {$k <= $count / 2} {incr k} {
    set amplitude [expr {2 * hypot([lindex $re $k], [lindex $im $k]) / $count}]
    set power [expr {$amplitude > 0 ? 20 * log10($amplitude / 512.0) : -200.0}]
    lappend lines [format "%.1f %.2f" [expr {$k * 1e6 / $count}] $power]
}
write_file [file join $work spectrum.dat] [join $lines \n]

# Sweep table: worst and spread of each figure over the sets
if {$sweep_count > 0} {
    set lines [list "# model bench, corner $corner: sweep of [llength $mismatch_seeds] mismatch sets on both training patterns" \
        [format "# %-16s %10s %10s %10s %10s  %s" figure worst lowest highest spread worst_set]]
    foreach {key sense} {inl max inl_before max inl_reached max sndr min sndr_before min sfdr min
                         metric_best max cal_fail max cal_busy max lost max offset abs gain_error abs
                         calibration_clocks max} {
        lassign [worst_of $ci $key $sense] where value
        set spread [lmap {name entry} $ci {dict get $entry $key}]
        set lowest [tcl::mathfunc::min {*}$spread]
        set highest [tcl::mathfunc::max {*}$spread]
        lappend lines [format "%-18s %10.4g %10.4g %10.4g %10.4g  %s" $key $value $lowest $highest \
            [expr {$highest - $lowest}] $where]
    }
    lappend lines "# set pattern inl inl_before sndr sndr_before sfdr metric_best cal_fail lost clocks"
    dict for {name entry} $ci {
        set row [lmap key {set pattern inl inl_before sndr sndr_before sfdr metric_best cal_fail lost calibration_clocks} {
            dict get $entry $key
        }]
        lappend lines [format "# %s %s %.3f %.3f %.2f %.2f %.2f %d %d %d %d" {*}$row]
    }
    write_file [file join $work sweep.txt] [join $lines \n]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "inl_before_lsb = %.3f" $inl_before]
puts [format "sndr_before_db = %.2f" $sndr_before]
puts [format "inl_lsb = %.3f" $inl]
puts [format "inl_reached_lsb = %.3f" $inl_reached]
puts [format "inl_gain_lsb = %.3f" $inl_gain]
puts [format "sndr_db = %.2f" $sndr]
puts [format "sndr_gain_db = %.2f" $sndr_gain]
puts [format "sfdr_db = %.2f" $sfdr]
puts [format "sfdr_fft_db = %.2f" [dict get $ci $sfdr_set sfdr_fft]]
if {$mode eq "full"} {
    puts [format "residue_error_mv = %.3f" $worst]
}
puts [format "cal_fail = %d" $cal_fail]
puts [format "cal_unfinished = %d" $cal_busy]
puts [format "cal_evaluations = %d" $evaluations]
puts [format "end_codes_lost = %d" $lost]
puts [format "end_codes_lost_low = %d" $lost_low]
puts [format "end_codes_lost_high = %d" $lost_high]
puts [format "input_range_codes = %.1f" $range_codes]
puts [format "missing_codes = %d" $missing]
puts [format "offset_lsb = %.2f" $offset]
puts [format "gain_error_pct = %.3f" $gain_error]
set floor [of_kind $results floor]
if {[dict size $floor] > 0} {
    puts [format "floor_inl_lsb = %.3f" [lindex [worst_of $floor inl max] 1]]
    puts [format "floor_inl_reached_lsb = %.3f" [lindex [worst_of $floor inl_reached max] 1]]
}
dict for {name entry} [of_kind $results monitor] {
    puts [format "monitor_inl_lsb = %.3f" [dict get $entry inl]]
    puts [format "monitor_cal_fail = %d" [dict get $entry cal_fail]]
    puts [format "monitor_vector_changed = %d" [dict get $entry changed]]
}
dict for {name seconds} $cpu {
    puts [format "cpu %s: %.1f s" [file tail [file rootname $name]] $seconds]
}
puts [format "cpu_minutes = %.2f" [expr {[jobs::total $cpu] / 60.0}]]
puts [format "run_seconds = %.0f" [expr {([clock milliseconds] - $started) / 1000.0}]]
