# Phase-domain model and the logic bench around it

.PHONY: model logic

# Block measurements, calibration and the linear model at CORNER
model: setup
	$(MAKE) bench-setup CORNER=$(CORNER)
	$(BENCH_ENV) $(PYTHON) benches/model.py

# The control logic in Icarus with cocotb, closed around the time model
logic: setup
	$(PYTHON) benches/logic.py
