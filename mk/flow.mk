# Logic: the kit's stock OpenROAD flow
.PHONY: flow flow-reports

# Run ORFS on taffrail_ctrl into build/flow/ and print the bench's figures
flow:
	$(PYTHON) benches/flow.py

# Read the figures of the last run again
flow-reports:
	$(PYTHON) benches/flow.py --reports-only
