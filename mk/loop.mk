# Closed loop: the whole transistor PLL

.PHONY: loop cycles test-measure

# Lock from a preset state at typical, with the plot
loop: CORNER = typical
loop: setup
	$(MAKE) bench-setup CORNER=typical
	$(BENCH_ENV) $(PYTHON) benches/pll.py loop --slice --plot

# Ten reference cycles on transistors, spread on, at CORNER
cycles: setup
	$(MAKE) bench-setup CORNER=$(CORNER)
	$(BENCH_ENV) $(PYTHON) benches/pll.py cycles

test-measure:
	$(PYTHON) -m pytest -q tests/test_measure.py
