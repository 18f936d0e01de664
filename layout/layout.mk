# Layout of kuscap_core (the OTRA and its network), included by the Makefile.
#   make layout   Magic draws build/layout/kuscap_core.{mag,gds}, then the GDS fix-up
#   make drc      signoff run signoff/kuscap_core.toml --only drc: zero errors in the kit's decks
#   make lvs      signoff extract: Magic extraction + netgen against the drawn devices
#   make layout-png   the picture layout/kuscap_core.png (committed)

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_TCL := layout/kuscap_core.tcl layout/res_array.tcl layout/cap_array.tcl layout/otra.tcl

.PHONY: layout drc lvs layout-png

# the drawn core and the schematic it is matched against
layout: build/layout/kuscap_core.gds build/layout/kuscap_core_ref.spice

build/layout/kuscap_core.gds: $(LAYOUT_TCL) layout/gds_fix.py
	@mkdir -p build/layout
	rm -f build/layout/kuscap_core.raw.gds
	$(MAGIC) layout/kuscap_core.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	@grep "^kuscap_core: bbox" build/layout/magic.log && test -s build/layout/kuscap_core.raw.gds \
	  || { tail -n 20 build/layout/magic.log; echo "layout: magic stopped early"; exit 1; }
	$(KLAYOUT_PY) layout/gds_fix.py build/layout/kuscap_core.raw.gds $@ kuscap_core

# DRC is signoff's own check (the kit's KLayout decks), run alone
drc: layout
	signoff run signoff/kuscap_core.toml --only drc

# The reference: spice/kuscap.spice's kuscap_core over its leaves' netlists, written flat
# by layout/flat_ref.py with the inner nets named as Magic names them in the extracted
# core (xotra_csg), so that the benches' probes and guesses find the same nets on the
# schematic and on the layout (review R9). The leaves carry no wire loads since the
# core was drawn; a cparasitic line, should one come back, is left out (the drawn wires
# stand for it in the extraction).
build/layout/kuscap_core_ref.spice: spice/kuscap.spice build/xschem/kuscap_otra.spice build/xschem/kuscap_net.spice layout/flat_ref.py
	@mkdir -p build/layout
	sed -n '/^\.subckt kuscap_core /,/^\.ends/p' spice/kuscap.spice > build/layout/kuscap_core_top.spice
	$(KLAYOUT_PY) layout/flat_ref.py build/layout/kuscap_core_top.spice \
	  build/xschem/kuscap_otra.spice build/xschem/kuscap_net.spice > $@.tmp
	mv $@.tmp $@

# LVS alone: signoff's extraction and match (writes build/extracted/kuscap_core.spice)
lvs: layout
	signoff extract signoff/kuscap_core.toml kuscap_core

layout-png: build/layout/kuscap_core.gds
	$(KLAYOUT_PY) layout/plot_layout.py $< layout/kuscap_core.png
