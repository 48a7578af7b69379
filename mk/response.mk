RESPONSE_CONFIG := build/response/tauringtrim.toml
RESPONSE_CELLS := "ring_core", "delay_cell", "replica_amp", "vcp_floor", "trim_gates", "pin_buffer", "output_buffer", "buffer_load", "sg13g2_dfrbp_1"

.PHONY: response

# outside CI: the replica loop's gain, a loop step run, a vcp step run and four ring runs at tt, about 4 minutes of CPU.
# The bench gets a configuration of its own under build/, so that no signoff run of the project starts it.
response: all
	@mkdir -p build/response
	printf '%s\n' 'include = "signoff/tauringtrim.toml"' '' '[[bench]]' 'name = "response"' \
		'command = "python3 -m benches.response"' 'cell = [$(RESPONSE_CELLS)]' 'minutes = 30' > $(RESPONSE_CONFIG)
	status=0; signoff sim $(RESPONSE_CONFIG) response --corner tt --out build/response/run \
		> build/response.log 2>&1 || status=1; \
	cat build/response/run/spec/response/tt/command.log build/response.log; exit $$status
