# hawkcmp: one target per step; every target fails loudly.
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
TOP := hawkcmp_comparator

.PHONY: netlist netlist-lvs
netlist:
	scripts/netlist.sh $(TOP) netlist/schematic
netlist-lvs:
	scripts/netlist.sh $(TOP) netlist/lvs lvs
