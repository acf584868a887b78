# taffrail-spread build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,$(BUILD)/cells/%.spice,$(SCHEMATICS))

.PHONY: all deps setup netlist test signoff clean bench-setup
all: setup

# Install the Python packages once
deps: $(BUILD)/.deps
$(BUILD)/.deps: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Build everything from source
setup: deps netlist rtl

netlist: $(NETLISTS)

# Netlist each leaf as a subcircuit
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# Corner headers and the netlist of every leaf, for benches run outside signoff
CORNER ?= typical
$(BUILD)/header-%.spice: signoff/taffrail.limits.toml scripts/corner_setup.py
	$(PYTHON) scripts/corner_setup.py $* --out $(BUILD)

# The drawn core enters as its extracted netlist, as in sign-off
CORE_NETLIST := $(if $(wildcard layout/vco_core.tcl),$(BUILD)/extracted/vco_core_merged.spice,$(BUILD)/cells/vco_core.spice)
$(BUILD)/cells.spice: $(filter-out $(BUILD)/cells/vco_core.spice,$(NETLISTS)) $(CORE_NETLIST)
	@mkdir -p $(BUILD)
	cat $^ > $@

BENCH_ENV = SIGNOFF_HEADER=$(abspath $(BUILD)/header-$(CORNER).spice) SIGNOFF_NETLIST=$(abspath $(BUILD)/cells.spice) \
	SIGNOFF_CORNER=$(CORNER) SPICE_USERINIT_DIR=$(abspath $(BUILD)/spiceinit)
bench-setup: $(BUILD)/header-$(CORNER).spice $(BUILD)/cells.spice

# Block rules live beside the blocks
include $(wildcard mk/*.mk)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/taffrail.toml

clean:
	rm -rf $(BUILD)
