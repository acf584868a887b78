# Output divider: quadrature bench and its tests

.PHONY: quadrature quadrature-corners quadrature-crossings quadrature-seeds quadrature-seeds-second \
	quadrature-seeds-hundred test-quadrature

# Phase, duty and power at CORNER
quadrature: netlist
	$(MAKE) bench-setup CORNER=$(CORNER)
	$(BENCH_ENV) $(PYTHON) benches/quadrature.py

# Every corner in turn, one ngspice at a time
quadrature-corners: netlist
	$(MAKE) quadrature CORNER=typical
	$(MAKE) quadrature CORNER=slow
	$(MAKE) quadrature CORNER=fast

# Both crossings, nominal, with the headers of mk/pump.mk
# Every crossing runs even when one fails, and the target then fails.
QUADRATURE_CROSSINGS := slow_cold fast_hot_low
quadrature-crossings: netlist
	status=0; for crossing in $(QUADRATURE_CROSSINGS); do \
		$(MAKE) --no-print-directory quadrature CORNER=$$crossing || status=1; done; exit $$status

# Mismatch at slow outside CI: a second set of 30 seeds and a set of 100, three runs at once.
# Neither set overlaps the seeds that signoff draws for the row (1 to 30).
QUADRATURE_SEEDS_SECOND := 20001-20030
QUADRATURE_SEEDS_HUNDRED := 30001-30100
QUADRATURE_JOBS := 3
quadrature-seeds: quadrature-seeds-second quadrature-seeds-hundred

quadrature-seeds-second quadrature-seeds-hundred: CORNER = slow
quadrature-seeds-second: netlist
	$(MAKE) bench-setup CORNER=slow
	$(BENCH_ENV) $(PYTHON) scripts/quadrature_seeds.py --seeds $(QUADRATURE_SEEDS_SECOND) \
		--jobs $(QUADRATURE_JOBS) --out $(BUILD)/run/quadrature-seeds-second

quadrature-seeds-hundred: netlist
	$(MAKE) bench-setup CORNER=slow
	$(BENCH_ENV) $(PYTHON) scripts/quadrature_seeds.py --seeds $(QUADRATURE_SEEDS_HUNDRED) \
		--jobs $(QUADRATURE_JOBS) --out $(BUILD)/run/quadrature-seeds-hundred

test-quadrature:
	$(PYTHON) -m pytest -q tests/test_quadrature.py tests/test_quadrature_seeds.py
