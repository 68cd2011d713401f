SOLVER_BUILD   := build/solver
SOLVER_CORNERS := tt slow fast
SOLVER_TRTOL   ?= 7

.PHONY: solver-window

# cycles 4 to 13 of the whole channel at trtol 3 and at SOLVER_TRTOL, side by side, outside CI:
# a setting is kept only with the same decisions and both integrators within 10 uV at every corner.
# signoff sim's summary rounds the figures, so the runs are compared on what the bench printed
solver-window: deps all
	mkdir -p $(SOLVER_BUILD)
	@status=0; for corner in $(SOLVER_CORNERS); do for trtol in 3 $(SOLVER_TRTOL); do \
	  signoff sim signoff/bitsill.toml solver_window --corner $$corner --at trtol=$$trtol \
	    --out $(SOLVER_BUILD)/$$corner-$$trtol > $(SOLVER_BUILD)/$$corner-$$trtol.log 2>&1 & \
	done; done; wait; \
	for corner in $(SOLVER_CORNERS); do \
	  echo "$$corner, trtol 3 against $(SOLVER_TRTOL):"; \
	  $(PYTHON) -m benches.solver_compare $(SOLVER_BUILD)/$$corner-3/spec/solver_window/*/command.log \
	    $(SOLVER_BUILD)/$$corner-$(SOLVER_TRTOL)/spec/solver_window/*/command.log || status=1; \
	done; exit $$status
