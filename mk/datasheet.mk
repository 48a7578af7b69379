RUN ?= build/signoff/tauringtrim
RESPONSE_RUN ?= build/response/run

.PHONY: plots standby

# the datasheet's curves, from a signoff run of the project and a make response run
plots:
	PYTHONPATH=. python3 doc/plots.py --run $(RUN) --response $(RESPONSE_RUN)

# standby current and the fall of vbn at enable, at every corner; no row of the sign-off uses them
standby: all
	signoff sim signoff/tauringtrim.toml standby --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/standby
