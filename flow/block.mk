# The generic flow of one block, included by blocks/<cell>/Makefile. It names no block: the cell is
# the folder's name, everything else comes from the block's datasheet (cace/<cell>.yaml) and the
# few variables its Makefile sets before including this file:
#   LAYOUT_CELLS  Magic generators in mag/, subcells first, the block last
#   CACE_ROWS     rows CACE itself runs at tt as a cross-check of flow/run_benches.tcl
#   PEX_NETS      (optional) Tcl dict {net {flat names}} whose wiring C is reported
#   BLOCK_STEPS   the block's own sign-off steps (hand analysis, plots, Verilog ...), defined there
#   TEST_STEPS    those of them flow/test.sh runs (they need no full-set results)
#   CI_MC_DRAWS   (optional) Monte Carlo draws flow/test.sh runs on the extracted netlist (default: all of the
#                 datasheet's; make signoff runs MC_DRAWS, all by default)
#   CI_DOCS       (optional) the block's own generated documents that flow/test.sh regenerates and compares with
#                 the committed ones, beside the generic ones (physical note, LEF, .mag views, CACE's pages)
# and it defines `faults`: its planted-fault suite, writing build/<cell>/faults/summary.tsv (with
# BASELINE=no it skips re-checking an unmodified copy: flow/test.sh has just checked the tree itself).
# override: `make signoff BLOCK=<cell>` at the top passes BLOCK down to every sub-make (a block that makes another
# block's netlist, as hawkcmp_sh makes the comparator's, must still write into that block's own build folder)
override BLOCK := $(notdir $(CURDIR))
ROOT   := $(abspath $(CURDIR)/../..)
FLOW   := $(ROOT)/flow
BUILD  := $(ROOT)/build/$(BLOCK)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export HK_BLOCK := $(CURDIR)
export HK_CELLS := $(LAYOUT_CELLS)
export HK_PEX_NETS := $(PEX_NETS)
JOBS ?= $(shell nproc)
RUN  := tclsh $(FLOW)/run_benches.tcl -block $(CURDIR) -jobs $(JOBS)
# SET: the PVT set of the schematic sign-off, full; short (tt/ss/ff) for a block whose full set is not yet
# affordable (make signoff BLOCK=<cell> SET=short). MC_DRAWS: Monte Carlo draws on the extracted netlist, 0 = all
# of the datasheet's. The datasheet names both, so the committed documents say which command remakes them.
SET ?= full
MC_DRAWS ?= 0
$(if $(filter $(SET),full short),,$(error SET must be full or short, not '$(SET)'))
SCH_RES := $(BUILD)/results/schematic_$(SET).txt
PEX_SHORT := $(BUILD)/results/pex_short.txt
# PEX_FULL_ROWS (block Makefile, optional): rows also run on the extracted netlist at every PVT point of the full
# set, a check beyond the sign-off (the extracted sign-off set is the short one): shown as pex-full in the
# datasheet and, where a limit is missed, on docs/not_yet_met.md. Not run when SET=short.
PEX_FULL_ROWS ?=
PEX_FULL := $(if $(and $(strip $(PEX_FULL_ROWS)),$(filter full,$(SET))),$(BUILD)/results/pex_full.txt)

.PHONY: netlist netlist-lvs layout drc lvs pex layout-check lef physical setup sim sim-short sim-pex datasheet \
        cace signoff sim-pex-full
netlist:
	$(FLOW)/netlist.sh $(CURDIR) $(BUILD)/netlist/schematic
netlist-lvs:
	$(FLOW)/netlist.sh $(CURDIR) $(BUILD)/netlist/lvs lvs
layout: netlist-lvs
	$(FLOW)/layout.sh
drc: layout
	$(FLOW)/drc.sh
lvs: layout netlist-lvs
	$(FLOW)/lvs.sh
pex: layout
	$(FLOW)/pex.sh
layout-check: layout
	$(FLOW)/layout_check.sh
physical:               ## docs/physical.md from the layout reports (after layout drc lvs pex layout-check lef)
	$(FLOW)/layout_summary.sh
lef: layout
	$(FLOW)/lef.sh
setup:
	$(FLOW)/setup.sh
sim: netlist            ## every bench, the sign-off's PVT set (SET, full by default), schematic netlist
	$(RUN) -set $(SET) -source schematic
sim-short: netlist      ## tt/ss/ff only (what CI runs)
	$(RUN) -set short -source schematic
sim-pex-full: pex       ## PEX_FULL_ROWS on the extracted netlist at the full set (beyond the sign-off)
	$(if $(PEX_FULL),$(RUN) -set full -source pex -params "$(PEX_FULL_ROWS)",@echo "no PEX_FULL_ROWS (or SET=short)")
sim-pex: pex            ## every row with a pass mark on the extracted netlist, short set + Monte Carlo
	$(RUN) -set short -source pex -params limits -mcdraws $(MC_DRAWS)
# docs/<cell>_datasheet.md and the row summary from the sign-off results, and the fault suite's outcomes beside
# them (docs/<cell>_faults.tsv): the two files the project's not-yet-met list is built from. A row that misses its
# limit fails the step (after writing them) unless docs/not_yet_met.md already lists it at no better a figure
# (flow/datasheet.tcl -listed): the sign-off of a block with listed rows succeeds, a regression does not.
# docs/<cell>_baseline.tsv (optional): an earlier design's rows, shown beside the new ones for comparison.
datasheet:
	@if [ -f $(BUILD)/faults/summary.tsv ]; then cp $(BUILD)/faults/summary.tsv docs/$(BLOCK)_faults.tsv; fi
	tclsh $(FLOW)/datasheet.tcl -block $(CURDIR) $(if $(wildcard $(ROOT)/docs/not_yet_met.md),-listed $(ROOT)/docs/not_yet_met.md) -results "$(SCH_RES) $(PEX_SHORT) $(PEX_FULL)" -area $(BUILD)/reports/area.txt \
	  -reports $(BUILD)/reports -plots docs/plots -out docs/$(BLOCK)_datasheet.md -summary docs/$(BLOCK)_rows.tsv \
	  $(if $(wildcard docs/$(BLOCK)_baseline.tsv),-baseline docs/$(BLOCK)_baseline.tsv)
cace: setup netlist     ## the same datasheet run by CACE itself (tt rows), a cross-check of our runner
	$(FLOW)/cace.sh "$(CACE_ROWS)"
# sign-off of the block at SET (its fault suite skips the clean copy: the steps before it checked the tree)
signoff: export BASELINE = no
# the fault suite's clean reference: this sign-off's own results (not whatever an earlier run left in build/)
signoff: export FAULT_REF_SCHEMATIC = $(SCH_RES)
signoff: export FAULT_REF_PEX = $(PEX_SHORT)
signoff: sim drc lvs layout-check lef sim-pex sim-pex-full physical cace $(BLOCK_STEPS) faults datasheet
# the block's own steps flow/test.sh runs (those that need no full-set results)
TEST_STEPS ?=
CI_MC_DRAWS ?= 0
# generated documents CI regenerates and compares with the committed ones (flow/docs_fresh.tcl): those that do not
# depend on the PVT set CI runs. Paths from the repository's root; a block's Makefile sets its own before the include.
# The generic ones: the physical note, LEF, the layout generators' .mag views, and what CACE writes into docs/.
CI_DOCS := blocks/$(BLOCK)/docs/physical.md blocks/$(BLOCK)/lef/$(BLOCK).lef \
           $(patsubst $(ROOT)/%,%,$(wildcard $(CURDIR)/mag/*.mag)) \
           $(foreach f,cace_summary.md $(BLOCK).md $(BLOCK)_schematic.md $(BLOCK)_schematic.svg $(BLOCK)_symbol.svg,blocks/$(BLOCK)/docs/$(f)) \
           $(CI_DOCS)
.PHONY: print-test-steps print-ci-mc-draws print-ci-docs
print-ci-docs:
	@echo $(CI_DOCS)
print-ci-mc-draws:
	@echo $(CI_MC_DRAWS)
print-test-steps:
	@echo $(TEST_STEPS)
