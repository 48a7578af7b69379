POWERUP_CONFIG := build/powerup/tauringtrim.toml
POWERUP_LATE := 400 404 406 408 422 1400 1404 1406 1408 1422

.PHONY: powerup-slow powerup-fine

# outside CI, at tt: the power-up bench on a 10 us ramp, and the same bench at 10 ps throughout, whose figures
# must match the CI bench's. Each gets a configuration of its own under build/.
powerup-slow: all
	@mkdir -p build/powerup
	sed -e 's/tup=200n/tup=10u/' -e 's#^\.include fixture.spice#.include ../../benches/fixture.spice#' $(foreach t,$(POWERUP_LATE),-e 's/\b$(t)n\b/$(shell echo $$(($(t) + 9800)))n/g') \
		benches/powerup.sp > build/powerup/powerup_slow.sp
	printf '%s\n' 'include = "signoff/tauringtrim.toml"' '' '[[bench]]' 'name = "powerup_slow"' \
		'deck = "build/powerup/powerup_slow.sp"' 'post = "env POWERUP_RAMP_NS=10000 python3 -m benches.powerup"' \
		'minutes = 60' > $(POWERUP_CONFIG)
	signoff sim $(POWERUP_CONFIG) powerup_slow --corner tt --out build/powerup/slow

powerup-fine: all
	@mkdir -p build/powerup
	sed -e 's/ 0 1n uic$$/ 0 10p uic/' -e 's#^\.include fixture.spice#.include ../../benches/fixture.spice#' benches/powerup.sp > build/powerup/powerup_fine.sp
	printf '%s\n' 'include = "signoff/tauringtrim.toml"' '' '[[bench]]' 'name = "powerup_fine"' \
		'deck = "build/powerup/powerup_fine.sp"' 'post = "python3 -m benches.powerup"' \
		'minutes = 120' > $(POWERUP_CONFIG:.toml=_fine.toml)
	signoff sim $(POWERUP_CONFIG:.toml=_fine.toml) powerup_fine --corner tt --out build/powerup/fine
