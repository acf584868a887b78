# Logic: modulator co-simulation image, Icarus benches, synthesis checks
.PHONY: rtl rtl-test rtl-synth cosim-check ctrl-synth ctrl-smoke

RTL_SOURCES := $(wildcard rtl/*.sv)

# Compile the images that d_cosim loads through ivlng: the modulator, and the cycles bench's ratio sequence
rtl: $(BUILD)/rtl/spread_mod_cosim.vvp $(BUILD)/rtl/ratio_sequence_cosim.vvp

$(BUILD)/rtl/spread_mod_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s spread_mod -o $@ $(RTL_SOURCES)

$(BUILD)/rtl/ratio_sequence_cosim.vvp: benches/rtl/ratio_sequence.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s ratio_sequence -o $@ $<

rtl-test:
	$(PYTHON) tests/rtl/run_bench.py

rtl-synth:
	@mkdir -p $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang --top spread_mod rtl/*.sv; synth -top spread_mod; check -assert; stat"
	@! grep -q -i 'latch inferred\|\$$_DLATCH' $(BUILD)/rtl/synth.log

# Control logic: synthesis with read_slang, then the netlist check for latches and undefined outputs
CTRL_TOP ?= taffrail_ctrl
CTRL_SOURCES ?= $(RTL_SOURCES)
LATCH_CELLS := t:\$$_DLATCH* t:\$$dlatch t:\$$adlatch t:\$$_SR_* t:\$$sr

ctrl-synth:
	@mkdir -p $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/$(CTRL_TOP)_synth.log -p "read_slang --top $(CTRL_TOP) $(CTRL_SOURCES); synth -top $(CTRL_TOP); \
		check -assert; select -assert-none $(LATCH_CELLS); stat; write_json $(BUILD)/rtl/$(CTRL_TOP).json"
	$(PYTHON) tests/test_ctrl_synth.py $(BUILD)/rtl/$(CTRL_TOP).json $(CTRL_TOP)

ctrl-smoke:
	$(PYTHON) -m pytest -q tests/test_ctrl_smoke.py

cosim-check: rtl bench-setup
	$(BENCH_ENV) $(PYTHON) benches/cosim_check.py

# Build the co-simulation image with everything else
all: rtl
