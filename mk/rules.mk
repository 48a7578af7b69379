RULES_GDS ?= build/layout/ring_core.gds
RULES_TOP ?= ring_core

.PHONY: rules

# both scripts run even after one fails; each fails by itself on a missing or empty layout
rules:
	status=0; \
	python3 -m tauringtrim.rules.lu_b $(RULES_GDS) $(RULES_TOP) || status=1; \
	python3 -m tauringtrim.rules.wide_space $(RULES_GDS) $(RULES_TOP) || status=1; \
	exit $$status
