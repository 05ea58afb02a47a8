# ==============================================================================
# decks.tcl    deck pieces shared by the command benches
# ==============================================================================

namespace eval decks {
    variable period [expr {1e-6 / 7.0}]
    variable vref_p 1.2
    variable vref_n 0.6
    variable vcm    0.9
}

proc decks::includes {files} {
    global env
    # the header brings the kit's standard cells through spice.include
    set text ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    foreach file $files {
        append text ".include [file join [pwd] $file]\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Bench sources
# ------------------------------------------------------------------------------
# References through 50 ohm, and the bias current drawn from vdda so that it
# counts in the supply current, with 10 MOhm across the source and 1 kOhm in
# series. The decks of the model's block simulations take these alone.

proc decks::supplies {vdd vddd} {
    variable vref_p
    variable vref_n
    return [subst {
vdda_src  vdda    0 $vdd
vddd_src  vddd    0 $vddd
vrefp_src vrefp_s 0 $vref_p
rrefp     vrefp_s vrefp 50
vrefn_src vrefn_s 0 $vref_n
rrefn     vrefn_s vrefn 50
ibias_src vdda ibias_s 10u
rbias_par vdda ibias_s 10meg
rbias     ibias_s ibias 1k
}]
}

# The supplies with a clock of 0.2 ns edges through 50 ohm that first rises
# at one period.
proc decks::sources {vdd vddd} {
    variable period
    set high [expr {$period / 2 - 0.2e-9}]
    return "[string trimright [decks::supplies $vdd $vddd]]
vclk_src  clk_s 0 pulse(0 $vddd $period 0.2n 0.2n $high $period)
rclk      clk_s clk 50
"
}

# Differential input through 1 kOhm per side, from a list of {time volts}.
proc decks::input {steps} {
    variable vcm
    set plus {}
    set minus {}
    foreach step $steps {
        lassign $step time volts
        lappend plus  $time [expr {$vcm + $volts / 2}]
        lappend minus $time [expr {$vcm - $volts / 2}]
    }
    return "vinp_src vinp_s 0 pwl($plus)\nrinp vinp_s vinp 1k\nvinn_src vinn_s 0 pwl($minus)\nrinn vinn_s vinn 1k\n"
}

# Levels that each hold from their time to the next change, with 1 ns edges.
proc decks::staircase {changes} {
    set steps {}
    set previous {}
    foreach change $changes {
        lassign $change time volts
        if {$previous eq ""} {
            lappend steps [list 0 $volts]
        } else {
            lappend steps [list $time $previous] [list [expr {$time + 1e-9}] $volts]
        }
        set previous $volts
    }
    return $steps
}

# A logic control driven by the bench through 1 kOhm: a list of {time level}
# with level 0 or 1, each change taking 1 ns.
proc decks::control {name vddd changes} {
    set points {}
    set previous {}
    foreach change $changes {
        lassign $change time level
        set volts [expr {$level ? $vddd : 0.0}]
        if {$previous eq ""} {
            lappend points 0 $volts
        } else {
            lappend points $time $previous [expr {$time + 1e-9}] $volts
        }
        set previous $volts
    }
    return "v${name}_src ${name}_s 0 pwl($points)\nr$name ${name}_s $name 1k\n"
}

# ------------------------------------------------------------------------------
# Analog path with bench-driven controls
# ------------------------------------------------------------------------------
# The ladder, bias, clock generator, front end and both stages, with the
# sequencer's outputs (a_en, b_en, trk, fin) left to the bench. The front end
# makes its own complement of trk.

proc decks::analog_path {} {
    return {
xladder vrefp vrefn vcm thp thn 0 ladder
xbias   ibias vbn vbnc vbpc vbcm vcmi vdda 0 bias
xclk clk a_en b_en a_smp a_smp_b a_smpe a_smpe_b a_amp a_amp_b
+ b_smp b_smp_b b_smpe b_smpe_b b_amp b_amp_b ph1 ph1_b ph2 ph2_b vddd 0 clkgen
xfront vinp vinn ainp ainn aoutp aoutn binp binn boutp boutn vcm trk vdda 0 vddd 0 frontend
xsa ainp ainn aoutp aoutn vrefp vrefn vcm vcmi thp thn vbn vbnc vbpc vbcm
+ a_smp a_smp_b a_smpe a_smpe_b a_amp a_amp_b ph1 ph1_b ph2 ph2_b
+ 0 hia loa vdda 0 vddd 0 mdac_stage
xsb binp binn boutp boutn vrefp vrefn vcm vcmi thp thn vbn vbnc vbpc vbcm
+ b_smp b_smp_b b_smpe b_smpe_b b_amp b_amp_b ph2 ph2_b ph1 ph1_b
+ fin hib lob vdda 0 vddd 0 mdac_stage
}
}

# Transient to stop, then the probes written as a table for waveform::read_table.
# The largest step is 2 ns, because the clock edges set the step near every
# switching event and a finer limit only slows the runs.
#
# ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device, so a
# deck with the co-simulated sequencer would take far more steps than the
# same circuit on transistors. xtrtol keeps the truncation tolerance of the
# transistor decks.
#
# A solver of klu replaces the sparse solver of ngspice here. Pass it only to
# transient decks whose figures were compared on both solvers, because KLU
# breaks .noise.
proc decks::transient {stop probes table {solver ""}} {
    set names [join $probes " "]
    set text ".control\nset xtrtol=7\nset wr_singlescale\nset wr_vecnames\nsave $names\n"
    if {$solver ne ""} {
        append text "option $solver\n"
    }
    append text "tran 0.5n $stop 0 2n\nwrdata $table $names\n.endc\n.end\n"
    return $text
}

proc decks::require_env {names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
}

# ------------------------------------------------------------------------------
# Co-simulated sequencer
# ------------------------------------------------------------------------------
# A stand-in for build/netlist/sequencer.spice with the same ports, which runs
# the synthesised gate netlist in Icarus through d_cosim. Every input enters
# through a buf_1, so each net still sees a kit-cell input. Every output
# leaves through an inv_1 pair (inv_1 and clkinv_1 for track), the output
# stage of the flops and of the inverter that drive these nets in the gate
# netlist, so no bridge edge reaches a switch gate or a port.

proc decks::sequencer_cosim {vvp vddd} {
    if {$vvp ne [string tolower $vvp]} {
        error "d_cosim path '$vvp' has capitals, which ngspice would lowercase"
    }
    set inputs {clk rst_n start hia loa hib lob}
    set outputs {a_amp_en b_amp_en track final raw_done}
    for {set bit 18} {$bit >= 0} {incr bit -1} {
        lappend outputs raw$bit
    }
    set half [expr {$vddd / 2}]

    set text ".subckt sequencer [join $inputs] [join $outputs] vddd vssd\n"
    append text [subst {
.model sequencer_logic d_cosim simulation="ivlng" delay=1p sim_args=\["$vvp"\]
.model sequencer_in  adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p
.model sequencer_out dac_bridge out_low=0 out_high=$vddd out_undef=$half t_rise=0.3n t_fall=0.3n
}]
    foreach name $inputs {
        append text "xin_$name $name vssd vssd vddd vddd ${name}_k sky130_fd_sc_hd__buf_1\n"
    }
    set kit [lmap name $inputs {format %s_k $name}]
    set logic_in [lmap name $inputs {format %s_d $name}]
    set logic_out [lmap name $outputs {format %s_q $name}]
    set bridged [lmap name $outputs {format %s_a $name}]
    append text "a_in \[[join $kit]\] \[[join $logic_in]\] sequencer_in\n"
    # raw is a vector, listed most significant bit first as d_cosim expects
    append text "a_logic \[[join $logic_in]\] \[[join $logic_out]\] sequencer_logic\n"
    append text "a_out \[[join $logic_out]\] \[[join $bridged]\] sequencer_out\n"
    foreach name $outputs {
        set last [expr {$name eq "track" ? "clkinv_1" : "inv_1"}]
        append text "xout1_$name ${name}_a vssd vssd vddd vddd ${name}_i sky130_fd_sc_hd__inv_1\n"
        append text "xout2_$name ${name}_i vssd vssd vddd vddd $name sky130_fd_sc_hd__$last\n"
    }
    append text ".ends sequencer\n"
    return $text
}
