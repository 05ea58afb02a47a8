# ==============================================================================
# config.mk    Stock OpenROAD flow settings for the logic on sky130hd
# ==============================================================================
# PROJECT_ROOT is given by benches/flow.tcl.

export DESIGN_NAME     = spipwl_logic
export DESIGN_NICKNAME = spipwl_logic
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/sequencer.sv \
                         $(PROJECT_ROOT)/rtl/cal_unit.sv \
                         $(PROJECT_ROOT)/flow/spipwl_logic.sv
export SDC_FILE        = $(PROJECT_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# The clock is 7 MHz, so adders stay ripple chains and mapping aims at area.

export SYNTH_HDL_FRONTEND    = slang
export SYNTH_OPERATIONS_ARGS = -booth
export ABC_AREA              = 1

# ------------------------------------------------------------------------------
# Floorplan, placement and corners
# ------------------------------------------------------------------------------
# The detailed router reroutes every net three times whatever it starts from,
# so its cost follows the wiring, not the violation count. One free site on
# each side of every cell stops the pin access of neighbours from clashing,
# which otherwise cost about 5 CPU minutes in each of the two pin access runs.
# At 50 % utilisation the global router stopped on congestion (GRT-0232) once
# the calibration unit grew, so the core is at 35 %. Timing at 7 MHz has tens
# of nanoseconds to spare, so placement ignores it and the global router does
# no repair of its own.

export CORE_UTILIZATION                   = 35
export PLACE_DENSITY                      = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL                      = $(PROJECT_ROOT)/flow/fastroute.tcl
export GPL_TIMING_DRIVEN                  = 0
export SKIP_INCREMENTAL_REPAIR            = 1
export OR_SEED                            = 1

# A margin of 0.1 ns put a hold buffer on nearly every bit of the pair
# store's shift chain (1258 of them). At 0.03 ns the routed hold slack at the
# fast corner was 6 ps, so the margin is 0.05 ns (644 hold buffers).
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
