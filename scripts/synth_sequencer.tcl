# ==============================================================================
# synth_sequencer.tcl    Yosys synthesis of the sequencer to sky130_fd_sc_hd
# ==============================================================================
# Run from the project root as: yosys -q -c scripts/synth_sequencer.tcl
# TMPDIR must be short (for example /tmp), or abc can hang.

yosys -import

set liberty "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
set output  build/synth
file mkdir $output

# ------------------------------------------------------------------------------
# Elaborate
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer
synth -top sequencer -flatten

# Names kept from frame_sequencer alias the ports and would reach the SPICE
# netlist as assigns, so they are hidden and purged.
yosys rename -hide w:frame.* w:raw_long
splitnets
opt_clean -purge

# ------------------------------------------------------------------------------
# Map to kit cells
# ------------------------------------------------------------------------------

# Low-power isolation cells need a second supply that the netlist lacks
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

# ------------------------------------------------------------------------------
# Reports and netlist
# ------------------------------------------------------------------------------

tee -o $output/sequencer_stat.txt stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $output/sequencer.v
