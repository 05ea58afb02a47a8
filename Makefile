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

.PHONY: all setup netlist sequencer bench convert crossings test signoff clean

all: setup netlist sequencer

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
# Benches
# ------------------------------------------------------------------------------

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The converter at typical, with its table of figures
convert: all
	signoff sim $(CONFIG) convert --corner tt

# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI
CROSSINGS  := ss_hot,ff_cold,ff_hot_low_supply,ss_cold_rc_low,ff_hot_rc_high

crossings: all
	signoff sim benches/crossings.toml loop frontend comparator clkgen \
	  --corner $(CROSSINGS) -j 4 --out $(BUILD)/crossings

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: setup sequencer
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
