# Multi-modulus divider: bench and counting tests

.PHONY: mmd mmd-corners mmd-crossings test-counting

# Ratio counts, speed and power at CORNER
mmd: netlist
	$(MAKE) bench-setup CORNER=$(CORNER)
	$(BENCH_ENV) $(PYTHON) benches/mmd.py

# Every corner in turn, one ngspice at a time
mmd-corners: netlist
	$(MAKE) mmd CORNER=typical
	$(MAKE) mmd CORNER=slow
	$(MAKE) mmd CORNER=fast

# Both crossings, with the headers of mk/pump.mk; each runs even when the other fails
MMD_CROSSINGS := slow_cold fast_hot_low
mmd-crossings: netlist
	status=0; for crossing in $(MMD_CROSSINGS); do \
		$(MAKE) --no-print-directory mmd CORNER=$$crossing || status=1; done; exit $$status

test-counting:
	$(PYTHON) -m pytest -q tests/test_counting.py
