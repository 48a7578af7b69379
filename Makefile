PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test

all: xschem layout extract

include mk/xschem.mk
include mk/rules.mk
include mk/crossings.mk
include mk/vc_hold.mk
include mk/response.mk
include mk/powerup.mk
include mk/layout.mk
include mk/logic.mk
include mk/flow.mk
include mk/pinned.mk
include mk/datasheet.mk

sim: all
	signoff sim signoff/tauringtrim.toml osc --corner tt

# every configuration runs even after one fails, and the pending list is printed either way
test: all
	python3 -m pytest
	status=0; $(MAKE) --no-print-directory rules || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status
