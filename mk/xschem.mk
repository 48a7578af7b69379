XSCHEM_CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
XSCHEM_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem wants a writable ~/.xschem, and CI starts with an empty HOME, so it gets one of its own under build/
XSCHEM_HOME = $(CURDIR)/build/xschem/home

.PHONY: xschem
xschem: $(XSCHEM_NETLISTS)

# xschem exits 0 on a missing symbol and writes a comment instead of the device, so the netlist is checked
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(XSCHEM_HOME)/.xschem
	@rm -f $@
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 \
		|| { cat build/xschem/$*.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "$@: no netlist written" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }
	@grep -q '^\.ends' $@ || { echo "$@: no .ends" >&2; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ >&2 || { echo "$@: missing symbol" >&2; rm -f $@; exit 1; }
