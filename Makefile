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
# every row with a pass mark (the information rows run on the schematic only)
MAIN_ROWS := trip_error tpd tpd_corners rin rin_low idd idd_balanced voh vol line_step offset
CACE_ROWS := trip_error tpd rin idd idd_balanced voh vol line_step
.PHONY: setup sim sim-short sim-pex datasheet datasheet-short plots cace verilog hand signoff test verilog-test
setup:                  ## venv with the Python packages the flow imports (matplotlib, cace)
	scripts/setup.sh
sim: netlist            ## every bench, full PVT set, schematic netlist
	tclsh scripts/run_benches.tcl -set full -source schematic -jobs $(JOBS)
sim-short: netlist      ## tt/ss/ff only (what CI runs)
	tclsh scripts/run_benches.tcl -set short -source schematic -jobs $(JOBS)
sim-pex: pex            ## every spec row on the extracted netlist, tt/ss/ff + Monte Carlo
	tclsh scripts/run_benches.tcl -set short -source pex -params "$(MAIN_ROWS)" -jobs $(JOBS)
plots: setup
	build/venv/bin/python scripts/plots.py build/sim/schematic_full build/results/schematic_full.txt docs/plots
cace: setup netlist     ## the same datasheet run by CACE itself (tt rows), a cross-check of our runner
	rm -rf build/cace && build/venv/bin/cace cace/hawkcmp_comparator.yaml -s schematic -p $(CACE_ROWS) \
	  --no-progress-bar -j $(JOBS) --run-path build/cace > build/cace.log 2>&1 || { tail -20 build/cace.log; exit 1; }
	cp build/cace/RUN_*/summary.md docs/cace_summary.md
	! grep -qE "Fail|Error" docs/cace_summary.md
datasheet:
	tclsh scripts/datasheet.tcl -results "build/results/schematic_full.txt build/results/pex_short.txt" \
	  -area build/reports/area.txt -reports build/reports -plots docs/plots -out docs/hawkcmp_comparator_datasheet.md
verilog:                ## behavioural model figures and its test table from the tt simulation
	tclsh scripts/verilog_params.tcl build/results/schematic_full.txt
hand:
	tclsh analysis/hand_analysis.tcl
verilog-test:
	scripts/verilog_test.sh
# full sign-off of the block: the README's main command
signoff: sim drc lvs layout-check lef sim-pex hand plots cace verilog verilog-test datasheet
test:
	scripts/test.sh

# ---- fault injection (issue 4): plants each tests/cases/faults/ recipe in a scratch copy under
# build/faults/<fault>/ and checks the suite catches it (exits non-zero if a fault escapes) ----
.PHONY: faults
faults:
	scripts/faults.sh
