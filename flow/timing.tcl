# ==============================================================================
# timing.tcl    Slack of the routed logic at the slow and fast corners
# ==============================================================================
# Run as: openroad -exit -no_init flow/timing.tcl, with RESULTS_DIR set to the
# flow's results folder.

set results $::env(RESULTS_DIR)
set libs    "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib"

define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Worst slack of each corner
# ------------------------------------------------------------------------------

foreach corner {slow fast} {
    foreach {kind check} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$check]
        puts [format "%s_slack_%s_ns = %.3f" $kind $corner $slack]
    }
}

report_checks -path_delay max -scenes slow -group_path_count 1
report_checks -path_delay min -scenes fast -group_path_count 1
