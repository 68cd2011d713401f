WARMUP_BUILD   := build/warmup
WARMUP_CONFIG  := crossings/crossings.toml
WARMUP_CORNERS := tt slow fast cold_high
WARMUP_INPUTS  := 0.75 -0.9

.PHONY: warmup

# frames 0 and 1 from power-up at each corner and input, side by side, outside CI; the warm-up in the RTL is long
# enough where every run's two words are the same. Eight runs of about 270 cycles each
warmup: deps all
	mkdir -p $(WARMUP_BUILD)
	@for corner in $(WARMUP_CORNERS); do for vin in $(WARMUP_INPUTS); do \
	  signoff sim $(WARMUP_CONFIG) warmup --corner $$corner --at vin=$$vin \
	    --out $(WARMUP_BUILD)/$$corner$$vin > $(WARMUP_BUILD)/$$corner$$vin.log 2>&1 & \
	done; done; wait
	$(PYTHON) -m benches.warmup_table $(WARMUP_BUILD) $(WARMUP_CORNERS) -- $(WARMUP_INPUTS)
