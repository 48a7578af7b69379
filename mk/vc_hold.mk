VC_HOLD_CORNERS := tt,ss_cold,ff_cold
VC_HOLD_CONFIG := build/vc_hold/tauringtrim.toml

.PHONY: vc-hold

# outside CI: vcp held at 0 V for 1 us and released, about half an hour of CPU a corner.
# The bench gets a configuration of its own under build/, so that no signoff run of the project starts it.
vc-hold: all
	@mkdir -p build/vc_hold
	printf '%s\n' 'include = "signoff/tauringtrim.toml"' '' '[[bench]]' 'name = "vc_hold"' \
		'deck = "benches/vc_hold.sp"' 'post = "python3 -m benches.vc_hold"' 'minutes = 120' > $(VC_HOLD_CONFIG)
	status=0; signoff sim -j 2 $(VC_HOLD_CONFIG) vc_hold --corner $(VC_HOLD_CORNERS) --out build/vc_hold/run \
		> build/vc_hold.log 2>&1 || status=1; cat build/vc_hold.log; \
	! grep -q 'recovered=0' build/vc_hold.log || status=1; exit $$status
