# Pump, bias, filter and preset bench
.PHONY: pump pump-nominal pump-corners pump-crossings
pump: bench-setup
	$(BENCH_ENV) $(PYTHON) benches/pump.py

# The nominal code alone, as the whole design's configuration runs it
pump-nominal: bench-setup
	$(BENCH_ENV) SIGNOFF_DIR=$(abspath $(BUILD)/run/pump_nominal-$(CORNER)) $(PYTHON) benches/pump.py --nominal-only

pump-corners:
	for corner in typical slow fast; do $(MAKE) --no-print-directory pump CORNER=$$corner || exit 1; done

# Crossings of the corners, with headers made from the slow and fast ones
PUMP_CROSSINGS := slow_cold fast_hot_low slow_bcs fast_wcs

$(BUILD)/header-slow_cold.spice: $(BUILD)/header-slow.spice
	sed 's/^\.temp .*/.temp -40/' $< > $@

$(BUILD)/header-fast_hot_low.spice: $(BUILD)/header-fast.spice
	sed 's/^\.temp .*/.temp 125/; s/^\.param vdd=.*/.param vdd=1.14/' $< > $@

$(BUILD)/header-slow_bcs.spice: $(BUILD)/header-slow.spice
	sed 's/_wcs/_bcs/' $< > $@

$(BUILD)/header-fast_wcs.spice: $(BUILD)/header-fast.spice
	sed 's/_bcs/_wcs/' $< > $@

pump-crossings:
	for crossing in $(PUMP_CROSSINGS); do $(MAKE) --no-print-directory pump CORNER=$$crossing || exit 1; done

# The filter held on each Kvco count tap with the detector and pump wired as at the top level
.PHONY: preset-hold preset-hold-corners
preset-hold: setup
	$(MAKE) bench-setup CORNER=$(CORNER)
	$(BENCH_ENV) $(PYTHON) benches/preset_hold.py

preset-hold-corners:
	for corner in typical slow fast; do $(MAKE) --no-print-directory preset-hold CORNER=$$corner || exit 1; done
