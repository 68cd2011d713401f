PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps conversion dead-paths test pytest signoff clean
all: rtl-cosim rtl-synth rtl-power layout

include $(wildcard mk/*.mk)

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# one whole-channel conversion at the typical corner
conversion: deps all
	$(PYTHON) -m benches.standalone

# modes128 at tt with a dead coarse path and with a dead fine path, on patched copies; writes doc/test_modes.rst
dead-paths: deps all
	$(PYTHON) -m benches.dead_paths

test: deps all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# only SIGNOFF PASS is signed off; OPEN means every failure is on signoff/pending
signoff:
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; mkdir -p build; \
	  signoff run $$config 2>&1 | tee $$log; \
	  case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

clean:
	rm -rf build
