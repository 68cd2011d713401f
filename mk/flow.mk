.PHONY: flow

# the controller through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) -m benches.flow
