# ==============================================================================
# Makefile    spipwl build, benches and tests
# ==============================================================================

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
NETLIST    := $(BUILD)/netlist
CONFIG     := signoff/spipwl.toml
CORNER     ?= tt
BENCH      ?= convert

LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_SPICE := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(LEAVES)))

export TMPDIR := /tmp

.PHONY: all setup netlist sequencer cosim cosim-check layout layout_png bench convert crossings test signoff clean

all: setup netlist sequencer cosim layout

setup:
	bash scripts/setup.sh

# ------------------------------------------------------------------------------
# Leaf cells from xschem
# ------------------------------------------------------------------------------
# Each cell runs in its own folder with an in-memory undo, because xschem runs
# that start together can exit with no netlist otherwise.

netlist: $(LEAF_SPICE)

$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem/$* $(NETLIST) $${HOME:-/tmp}/.xschem
	cd $(BUILD)/xschem/$* && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/$(BUILD)/xschem/$* $(CURDIR)/$< > xschem.log 2>&1
	@test -s $(BUILD)/xschem/$*/$*.spice || { cat $(BUILD)/xschem/$*/xschem.log; exit 1; }
	cp $(BUILD)/xschem/$*/$*.spice $@

# mdac_core for LVS: its leaves and then the core itself
$(NETLIST)/mdac_core.spice: $(NETLIST)/tg.spice $(NETLIST)/ota.spice $(NETLIST)/cmfb.spice spice/mdac_core.spice
	cat $^ > $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Magic stops at the first script error without an exit code, so the GDS is
# removed first and must exist afterwards.

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: $(BUILD)/layout/mdac_core.gds $(NETLIST)/mdac_core.spice

$(BUILD)/layout/mdac_core.gds: layout/mdac_core.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mdac_core.tcl \
	  < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@test -s $@ || { grep -i error $(BUILD)/layout/magic.log; exit 1; }

layout_png: doc/mdac_core.png

doc/mdac_core.png: $(BUILD)/layout/mdac_core.gds layout/mdac_core_png.py
	$(PYTHON_EXE) layout/mdac_core_png.py $< $@

# ------------------------------------------------------------------------------
# Sequencer in kit cells
# ------------------------------------------------------------------------------

sequencer: $(NETLIST)/sequencer.spice

$(BUILD)/synth/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p $(BUILD)/synth
	yosys -q -l $(BUILD)/synth/yosys.log -c scripts/synth_sequencer.tcl

$(NETLIST)/sequencer.spice: $(BUILD)/synth/sequencer.v scripts/verilog_to_spice.tcl
	@mkdir -p $(NETLIST)
	tclsh scripts/verilog_to_spice.tcl $< $@

# ------------------------------------------------------------------------------
# Sequencer gates for d_cosim
# ------------------------------------------------------------------------------
# The kit's functional cell models with a unit delay of 0.3 ns, about the
# clock-to-output delay of the flops at tt. The convert bench loads this
# through ngspice's ivlng.

COSIM_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

cosim: $(BUILD)/cosim/sequencer.vvp

$(BUILD)/cosim/sequencer.vvp: $(BUILD)/synth/sequencer.v
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -s sequencer -DFUNCTIONAL '-DUNIT_DELAY=#0.3' -o $@ \
	  $(COSIM_CELLS)/primitives.v $(COSIM_CELLS)/sky130_fd_sc_hd.v $<

# Raw codes of the convert bench at tt with the transistor sequencer and with
# the co-simulated one, level by level. Outside CI: about 55 CPU minutes.
cosim-check: all
	SPIPWL_SEQUENCER=transistor signoff sim $(CONFIG) convert --corner tt --out $(BUILD)/cosim/transistor
	SPIPWL_SEQUENCER=cosim signoff sim $(CONFIG) convert --corner tt --out $(BUILD)/cosim/icarus
	tclsh scripts/compare_raw.tcl $(BUILD)/cosim/transistor/spec/convert/tt/command.log \
	  $(BUILD)/cosim/icarus/spec/convert/tt/command.log

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The converter at typical, with its table of figures
convert: all
	signoff sim $(CONFIG) convert --corner tt

# Each block's shortest bench at the crossings of the specification's ranges,
# and the convert bench at the fast and hot crossing on the low supply, where
# the stage dispersion once missed, outside CI
CROSSINGS  := ss_hot,ff_cold,ff_hot_low_supply,ss_cold_rc_low,ff_hot_rc_high

crossings: all
	signoff sim benches/crossings.toml loop frontend comparator clkgen \
	  --corner $(CROSSINGS) -j 4 --out $(BUILD)/crossings
	signoff sim benches/crossings.toml convert \
	  --corner ff_hot_low_supply --out $(BUILD)/crossings_convert

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: setup sequencer
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# The model plots read the files that the model bench writes into its run
# folder, by default the tt folder of `signoff run` or `signoff sim` on
# $(CONFIG). `make plot_cases` draws them from the made-up inputs in
# tests/cases/ into $(BUILD)/plots/ instead.

PLOT_RUN   ?= $(BUILD)/signoff/spipwl/spec/model/tt

.PHONY: plots ota_png inl_png spectrum_png residue_png plot_cases

plots: ota_png inl_png spectrum_png residue_png layout_png

ota_png: doc/ota.png

doc/ota.png: xschem/ota.sch scripts/plot_schematic.tcl
	@mkdir -p $${HOME:-/tmp}/.xschem
	tclsh scripts/plot_schematic.tcl $< $@ 900

inl_png: doc/inl.png

doc/inl.png: $(PLOT_RUN)/inl.dat doc/plots/inl.gp
	gnuplot -e "data='$<'; output='$@'" doc/plots/inl.gp

spectrum_png: doc/spectrum.png

doc/spectrum.png: $(PLOT_RUN)/spectrum.dat doc/plots/spectrum.gp
	gnuplot -e "data='$<'; output='$@'" doc/plots/spectrum.gp

residue_png: doc/residue.png

doc/residue.png: $(PLOT_RUN)/residue.dat doc/plots/residue.gp
	gnuplot -e "data='$<'; output='$@'" doc/plots/residue.gp

plot_cases: tests/plot_cases.tcl
	@mkdir -p $(BUILD)/plots
	tclsh tests/plot_cases.tcl
	for plot in inl spectrum residue; do \
	  gnuplot -e "data='tests/cases/$${plot}_made_up.dat'; output='$(BUILD)/plots/$$plot.png'" \
	    doc/plots/$$plot.gp || exit 1; \
	done

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# The real-number stage and its ring compiled alone, and the model bench at
# typical. The ring needs rtl/cal_unit.sv.

.PHONY: model model-compile

model-compile:
	@mkdir -p $(BUILD)/model
	iverilog -g2012 -o $(BUILD)/model/stage.vvp model/stage.sv model/stage_tb.sv
	iverilog -g2012 -o $(BUILD)/model/ring.vvp model/stage.sv model/ring_tb.sv rtl/sequencer.sv rtl/cal_unit.sv

model: all
	signoff sim $(CONFIG) model --corner tt

# ------------------------------------------------------------------------------
# Model cases outside CI
# ------------------------------------------------------------------------------
# The sweep runs SWEEP_SETS mismatch sets from seed 101, each on both training
# patterns, at every locked corner, SWEEP_JOBS corners at once with
# SWEEP_RINGS decks or rings each, and gathers the worst figure and the
# spread of each corner into SWEEP_OUT/sweep.txt. With the defaults it keeps
# eight simulations running.

SWEEP_SETS    ?= 8
SWEEP_JOBS    ?= 4
SWEEP_RINGS   ?= 2
SWEEP_CORNERS ?= tt,ss_cold,ff_hot,ss_hot
SWEEP_OUT     ?= $(BUILD)/model_sweep
MONITOR_ERROR ?= 8
MONITOR_OUT   ?= $(BUILD)/model_monitor
comma         := ,

.PHONY: model_sweep model_monitor

# signoff's verdict on the rows is ignored here, because a sweep is expected
# to miss some. A corner whose bench failed leaves no table, and that fails.
model_sweep: all
	rm -f $(SWEEP_OUT)/sweep.txt $(SWEEP_OUT)/spec/model/*/sweep.txt
	-SPIPWL_MODEL_SEEDS=$(SWEEP_SETS) SPIPWL_JOBS=$(SWEEP_RINGS) signoff sim $(CONFIG) model \
	  --corner $(SWEEP_CORNERS) -j $(SWEEP_JOBS) --out $(SWEEP_OUT)
	for corner in $(subst $(comma), ,$(SWEEP_CORNERS)); do \
	  cat $(SWEEP_OUT)/spec/model/$$corner/sweep.txt || exit 1; echo; \
	done > $(SWEEP_OUT)/sweep.txt
	cat $(SWEEP_OUT)/sweep.txt

# The nominal stages with monitor codes that carry a random error of up to
# MONITOR_ERROR LSB, beside the same stages with a clean monitor
model_monitor: all
	-SPIPWL_MONITOR_ERROR=$(MONITOR_ERROR) signoff sim $(CONFIG) model_nominal --corner tt \
	  --out $(MONITOR_OUT)
	grep -E "^ring |^monitor_" $(MONITOR_OUT)/spec/model_nominal/tt/command.log

# ------------------------------------------------------------------------------
# Calibration unit and flow
# ------------------------------------------------------------------------------
# The logic bench and the flow run through signoff in CI. The flow runs the
# stock OpenROAD flow on the RTL itself and needs nothing built first. Run
# here, it works in $(BUILD)/flow.

.PHONY: logic flow cal_cells

logic:
	signoff sim $(CONFIG) logic --corner tt

# The log is printed after the run, so that make keeps the bench's exit code
flow:
	@mkdir -p $(BUILD)
	tclsh benches/flow.tcl > $(BUILD)/flow.log 2>&1; status=$$?; cat $(BUILD)/flow.log; exit $$status

# Cell count of cal_unit alone, with the flow's synthesis settings
cal_cells:
	@mkdir -p $(BUILD)/cal
	yosys -q -l $(BUILD)/cal/yosys.log -c flow/cal_cells.tcl
	@grep -E "cells$$" $(BUILD)/cal/cal_unit_stat.txt
