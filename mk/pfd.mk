# Detector and spur benches
.PHONY: pfd pfd-corners spur spur-corners

pfd: bench-setup
	$(BENCH_ENV) $(PYTHON) benches/pfd.py

pfd-corners:
	for corner in typical slow fast; do $(MAKE) pfd CORNER=$$corner || exit 1; done

spur: bench-setup
	$(BENCH_ENV) $(PYTHON) benches/spur.py

spur-corners:
	for corner in typical slow fast; do $(MAKE) spur CORNER=$$corner || exit 1; done
