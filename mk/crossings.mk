CROSSINGS := ff_hot_low,ss_cold_high,ss_bcs,ff_wcs
CROSSING_BENCHES := osc replica loop startup

.PHONY: crossings

# outside CI: the shortest bench of each block at the crossings of the specification's ranges
crossings: all
	status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/crossings/tauringtrim.toml $$bench --corner $(CROSSINGS) \
			--out build/crossings/$$bench > build/crossings.$$bench.log 2>&1 || status=1; \
		cat build/crossings.$$bench.log; done; exit $$status
