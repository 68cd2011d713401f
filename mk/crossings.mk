CROSSINGS_BUILD   := build/crossings
CROSSINGS_CONFIG  := crossings/crossings.toml
CROSSINGS_CORNERS := cold_high hot_low ss_bcs ff_wcs
CROSSINGS_BENCHES := bias_start ota_gain ota_loop coarse_loop fine_loop settle fine_offset
CROSSINGS_NOMINAL := phases
CROSSINGS_OFFSETS := coarse_offset ota_offset comparator_offset
CROSSINGS_SAMPLES := 4

.PHONY: crossings

# each block's short benches once at the crossings of the specification's ranges, outside CI;
# fine_offset runs its first few seeds there, phases and the block offsets their nominal run only
crossings:
	mkdir -p $(CROSSINGS_BUILD)
	@status=0; for corner in $(CROSSINGS_CORNERS); do \
	  signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner --samples $(CROSSINGS_SAMPLES) -j 2 \
	    --out $(CROSSINGS_BUILD)/$$corner > $(CROSSINGS_BUILD)/$$corner.log 2>&1 || status=1; \
	  cat $(CROSSINGS_BUILD)/$$corner.log; \
	  signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_NOMINAL) $(CROSSINGS_OFFSETS) --corner $$corner -j 2 \
	    --out $(CROSSINGS_BUILD)/$$corner-nominal > $(CROSSINGS_BUILD)/$$corner-nominal.log 2>&1 || status=1; \
	  cat $(CROSSINGS_BUILD)/$$corner-nominal.log; \
	done; \
	$(PYTHON) -m benches.crossings_table $(CROSSINGS_BUILD) $(CROSSINGS_SAMPLES) "$(CROSSINGS_BENCHES)" \
	  "$(CROSSINGS_NOMINAL)" "$(CROSSINGS_OFFSETS)" $(CROSSINGS_CORNERS) > doc/crossings.rst || status=1; \
	exit $$status
