MISMATCH_BUILD   := build/mismatch
MISMATCH_BENCHES := coarse_offset ota_offset comparator_offset
MISMATCH_SAMPLES := 30

.PHONY: mismatch

# block offsets for the model at tt, seeds 1 to 30, outside CI because no row uses them
mismatch:
	mkdir -p $(MISMATCH_BUILD)
	@status=0; for bench in $(MISMATCH_BENCHES); do \
	  signoff sim signoff/bitsill.toml $$bench --corner tt --samples $(MISMATCH_SAMPLES) -j 2 \
	    --out $(MISMATCH_BUILD)/$$bench > $(MISMATCH_BUILD)/$$bench.log 2>&1 || status=1; \
	  cat $(MISMATCH_BUILD)/$$bench.log; \
	done; \
	$(PYTHON) -m benches.mismatch_table $(MISMATCH_BUILD) $(MISMATCH_SAMPLES) $(MISMATCH_BENCHES) \
	  > doc/mismatch.rst || status=1; \
	exit $$status
