# hawkcmp: one target per step; every target fails loudly.
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
TOP := hawkcmp_comparator

.PHONY: netlist netlist-lvs
netlist:
	scripts/netlist.sh $(TOP) netlist/schematic
netlist-lvs:
	scripts/netlist.sh $(TOP) netlist/lvs lvs

# ---- layout (issue 3): Magic generators in mag/, checks in scripts/ ----
.PHONY: layout drc lvs pex layout-check
layout: netlist-lvs
	scripts/layout.sh
drc: layout
	scripts/drc.sh
lvs: layout netlist-lvs
	scripts/lvs.sh
pex: layout
	scripts/pex.sh
layout-check: layout
	scripts/layout_check.sh
