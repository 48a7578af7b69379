PYTHON_EXE ?= python3
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS = build/layout/ring_core.gds build/layout/delay_cell.gds

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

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
