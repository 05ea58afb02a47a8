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

.PHONY: all netlist sequencer bench test signoff clean

all: netlist sequencer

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
# One bench at one corner
# ------------------------------------------------------------------------------

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf $(BUILD)
