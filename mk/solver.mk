SOLVER_BUILD   := build/solver
SOLVER_CORNERS := tt slow fast
SOLVER_AT      ?= trtol=7

.PHONY: solver-window

# the first ten cycles of frame 0 with the decks' own setting and with SOLVER_AT (for example "trtol=5 maxstep=100"),
# side by side, outside CI: a setting is kept only with the same decisions and both integrators within 10 uV at every
# corner. signoff sim's summary rounds the figures, so the runs are compared on what the bench printed
solver-window: deps all
	mkdir -p $(SOLVER_BUILD)
	@status=0; for corner in $(SOLVER_CORNERS); do \
	  signoff sim signoff/bitsill.toml solver_window --corner $$corner \
	    --out $(SOLVER_BUILD)/$$corner-present > $(SOLVER_BUILD)/$$corner-present.log 2>&1 & \
	  signoff sim signoff/bitsill.toml solver_window --corner $$corner $(addprefix --at ,$(SOLVER_AT)) \
	    --out $(SOLVER_BUILD)/$$corner-candidate > $(SOLVER_BUILD)/$$corner-candidate.log 2>&1 & \
	done; wait; \
	for corner in $(SOLVER_CORNERS); do \
	  echo "$$corner, the present setting against $(SOLVER_AT):"; \
	  $(PYTHON) -m benches.solver_compare $(SOLVER_BUILD)/$$corner-present/spec/solver_window/*/command.log \
	    $(SOLVER_BUILD)/$$corner-candidate/spec/solver_window/*/command.log || status=1; \
	done; exit $$status
