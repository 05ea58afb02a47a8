# ==============================================================================
# constraint.sdc    Timing of the sequencer and calibration unit
# ==============================================================================

current_design spipwl_logic

set period 142.857

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------
# The comparator outputs settle about 2 ns after the edge that strobes them.
# start, cal_en and mon_valid are asynchronous and pass two flops, and
# mon_code is read only while mon_valid is high, so they get the same budget.

set_input_delay  [expr {0.2 * $period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------
# The 5 % derate of the sign-off timing is set here as well, so that the
# flow's hold repair at the fast corner works against it.

set_timing_derate -early 0.95
set_timing_derate -late  1.05
