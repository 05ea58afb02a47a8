# ==============================================================================
# cal_cells.tcl    Cell count of cal_unit in sky130_fd_sc_hd
# ==============================================================================
# Run from the project root as: yosys -q -c flow/cal_cells.tcl

yosys -import

set liberty "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
set output  build/cal
file mkdir $output

read_liberty -lib $liberty
read_slang rtl/cal_unit.sv --top cal_unit
hierarchy -check -top cal_unit
synth -top cal_unit -flatten -booth

# Low-power isolation cells need a second supply that the netlist lacks
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge

tee -o $output/cal_unit_stat.txt stat -liberty $liberty
check -assert
