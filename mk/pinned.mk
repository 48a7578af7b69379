PINNED_CORNERS := ss_cold ff_hot

.PHONY: pinned-code

# outside CI: the code that the trim logic picks around each corner's model, applied to the macro's pins
# in the osc bench at that corner
pinned-code: all
	@mkdir -p build/pinned
	python3 -m benches.logic > build/pinned/logic.log
	status=0; for corner in $(PINNED_CORNERS); do \
		code=$$(sed -n "s/^$$corner: corner $$corner, best code [0-9]* ([0-9]* counts), picked \([0-9]*\) .*/\1/p" \
			build/pinned/logic.log); \
		if [ -z "$$code" ]; then echo "no code picked at $$corner" >&2; status=1; continue; fi; \
		signoff sim signoff/tauringtrim.toml osc --corner $$corner --at code=$$code --out build/pinned/$$corner \
			|| status=1; done; exit $$status
