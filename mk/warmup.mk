WARMUP_BUILD   := build/warmup
WARMUP_CONFIG  := crossings/crossings.toml
WARMUP_CORNERS := tt slow fast cold_high
WARMUP_INPUTS  := 0.75 -0.9

.PHONY: warmup

# frames 0 and 1 from power-up at each corner and input, side by side, outside CI; the warm-up in the RTL is long
# enough where every run's two words are the same. Eight runs of about 290 cycles each, which report their last
# ten-cycle mark every five minutes
warmup: deps all
	mkdir -p $(WARMUP_BUILD)
	@pids=""; for corner in $(WARMUP_CORNERS); do for vin in $(WARMUP_INPUTS); do \
	  signoff sim $(WARMUP_CONFIG) warmup --corner $$corner --at vin=$$vin \
	    --out $(WARMUP_BUILD)/$$corner$$vin > $(WARMUP_BUILD)/$$corner$$vin.log 2>&1 & pids="$$pids $$!"; \
	done; done; \
	while sleep 300; do \
	  running=0; for pid in $$pids; do kill -0 $$pid 2>/dev/null && running=1; done; \
	  [ $$running = 1 ] || break; \
	  for log in $(WARMUP_BUILD)/*/spec/warmup/*/command.log; do tail -n 1 $$log; done; \
	done
	$(PYTHON) -m benches.warmup_table $(WARMUP_BUILD) $(WARMUP_CORNERS) -- $(WARMUP_INPUTS)
