# Closed loop: the whole transistor PLL

.PHONY: loop loop-tune loop-start cycles settle test-measure

# Lock from a preset state at typical, with the plot
loop: CORNER = typical
loop: setup
	$(MAKE) bench-setup CORNER=typical
	$(BENCH_ENV) $(PYTHON) benches/pll.py loop --stop 2.0e-6 --slice --plot

# The loop bench's start-state search alone, with its wall time
loop-tune: setup
	$(MAKE) bench-setup CORNER=$(CORNER)
	$(BENCH_ENV) $(PYTHON) benches/pll.py loop --tune-only

# The pump's charge after a start from presets, with its inner nodes from three operating points
loop-start: CORNER = typical
loop-start: setup
	$(MAKE) bench-setup CORNER=typical
	$(BENCH_ENV) $(PYTHON) benches/loop_start.py

# Ten reference cycles on transistors, spread on, at CORNER
cycles: setup
	$(MAKE) bench-setup CORNER=$(CORNER)
	$(BENCH_ENV) $(PYTHON) benches/pll.py cycles

# Lock at CORNER with the oscillator and divider fitted there and every other block on transistors
settle: setup
	$(MAKE) bench-setup CORNER=$(CORNER)
	$(BENCH_ENV) $(PYTHON) benches/settle.py

test-measure:
	$(PYTHON) -m pytest -q tests/test_measure.py
