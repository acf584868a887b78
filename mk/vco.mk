# Oscillator: tuning bench and its tests

.PHONY: vco-tuning vco-tuning-corners vco-window-ends test-tuning

# Tuning curves at CORNER; PLOT=1 also redraws doc/img/vco_tuning.png
vco-tuning: netlist
	$(MAKE) bench-setup CORNER=$(CORNER)
	$(BENCH_ENV) $(PYTHON) benches/vco_tuning.py $(if $(PLOT),--plot)

# Every bank code at the control window's two ends alone, as the core's configuration runs it
vco-window-ends: netlist
	$(MAKE) bench-setup CORNER=$(CORNER)
	$(BENCH_ENV) SIGNOFF_DIR=$(abspath $(BUILD)/run/vco_window_ends-$(CORNER)) $(PYTHON) benches/vco_tuning.py --window-ends

# Every corner in turn, one ngspice at a time
vco-tuning-corners: netlist
	$(MAKE) vco-tuning CORNER=typical PLOT=1
	$(MAKE) vco-tuning CORNER=slow
	$(MAKE) vco-tuning CORNER=fast

test-tuning:
	$(PYTHON) -m pytest -q tests/test_tuning.py tests/test_tuning_hold.py
