# Phase-domain model and the logic bench around it

.PHONY: model loop-gain loop-gain-hot logic

# Block measurements, calibration and the linear model at CORNER
model: setup
	$(MAKE) bench-setup CORNER=$(CORNER)
	$(BENCH_ENV) $(PYTHON) benches/model.py

# Bandwidth and peaking alone at CORNER, with no noise runs
loop-gain: setup
	$(MAKE) bench-setup CORNER=$(CORNER)
	$(BENCH_ENV) SIGNOFF_DIR=$(abspath $(BUILD)/run/loop_gain-$(CORNER)) $(PYTHON) benches/model.py --loop-only

# The same at 125 C: fast at both supply ends and typical, where the bands lock lowest on their curves
LOOP_GAIN_HOT := fast_hot fast_hot_low typical_hot

$(BUILD)/header-fast_hot.spice: $(BUILD)/header-fast.spice
	sed 's/^\.temp .*/.temp 125/' $< > $@

$(BUILD)/header-typical_hot.spice: $(BUILD)/header-typical.spice
	sed 's/^\.temp .*/.temp 125/' $< > $@

loop-gain-hot:
	status=0; for crossing in $(LOOP_GAIN_HOT); do \
		$(MAKE) --no-print-directory loop-gain CORNER=$$crossing || status=1; done; exit $$status

# The control logic in Icarus with cocotb, closed around the time model
logic: setup
	$(PYTHON) benches/logic.py
