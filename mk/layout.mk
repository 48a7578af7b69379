PYTHON_EXE ?= python3
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS = build/layout/ring_core.gds build/layout/delay_cell.gds

MAGIC_NETLIST = build/extracted/ring_core.spice
OWN_NETLIST = build/layout/ring_core.extracted.spice
CORE_SCHEMATIC = spice/ring_core.spice build/xschem/delay_cell.spice

.PHONY: layout layout-png extract

layout: $(LAYOUT_GDS)

extract: $(OWN_NETLIST)

# magic exits 0 after a Tcl error in batch mode, so the log is checked too
$(LAYOUT_GDS) &: layout/ring_core.tcl build/xschem/delay_cell.spice
	@mkdir -p build/layout
	@rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ring_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { cat build/layout/magic.log >&2; exit 1; }
	@! grep -n "^Error" build/layout/magic.log >&2 || { rm -f $(LAYOUT_GDS); exit 1; }
	@for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "$$gds: not written" >&2; exit 1; }; done

layout-png: doc/ring_core_layout.png

doc/ring_core_layout.png: build/layout/ring_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# signoff extract runs LVS too, so a core that does not match writes no netlist
$(MAGIC_NETLIST): build/layout/ring_core.gds signoff/ring_core.toml $(CORE_SCHEMATIC)
	@rm -f $@
	signoff extract signoff/ring_core.toml ring_core
	@test -s $@ || { echo "$@: not written" >&2; exit 1; }

$(OWN_NETLIST): layout/extract.py $(MAGIC_NETLIST) $(CORE_SCHEMATIC)
	python3 layout/extract.py $(MAGIC_NETLIST) $@ $(CORE_SCHEMATIC)
