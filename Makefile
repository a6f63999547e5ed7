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
.PHONY: layout drc lvs pex layout-check lef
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
lef: layout
	scripts/lef.sh

# ---- simulation and the datasheet ----
JOBS ?= $(shell nproc)
MAIN_ROWS := trip_error tpd tpd_corners rin rin_low idd voh vol line_step offset
.PHONY: sim sim-short sim-pex datasheet signoff test verilog-test
sim: netlist            ## every bench, full PVT set, schematic netlist
	tclsh scripts/run_benches.tcl -set full -source schematic -jobs $(JOBS)
sim-short: netlist      ## tt/ss/ff only (what CI runs)
	tclsh scripts/run_benches.tcl -set short -source schematic -jobs $(JOBS)
sim-pex: pex            ## every spec row on the extracted netlist, tt/ss/ff + Monte Carlo
	tclsh scripts/run_benches.tcl -set short -source pex -params "$(MAIN_ROWS)" -jobs $(JOBS)
datasheet:
	tclsh scripts/datasheet.tcl -results "build/results/schematic_full.txt build/results/pex_short.txt" \
	  -area build/reports/area.txt -out docs/hawkcmp_comparator_datasheet.md
hand:
	tclsh analysis/hand_analysis.tcl
verilog-test:
	scripts/verilog_test.sh
# full sign-off of the block: the README's main command
signoff: sim drc lvs layout-check sim-pex hand datasheet
test:
	scripts/test.sh

# ---- fault injection (issue 4): plants each tests/cases/faults/ recipe in a scratch copy under
# build/faults/<fault>/ and checks the suite catches it (exits non-zero if a fault escapes) ----
.PHONY: faults
faults:
	scripts/faults.sh
