# hawkcmp_sh: what the generic flow (flow/block.mk) needs to know about this block, and its own steps.
LAYOUT_CELLS := sh_clkgen sh_boot sh_mem sh_reg hawkcmp_sh
CACE_ROWS    := idd
PEX_NETS     := g g d {d xmem.d xmem/d xbt.d xbt/d} x {x xmem.x xmem/x xreg.x xreg/x} c2 {c2 xmem.c2 xreg.c2}
BLOCK_STEPS  := hand verilog verilog-test
# (CI's hand analysis reads the short set's results, as the committed one does: compared with it)
TEST_STEPS   := hand verilog-short verilog-test
# extracted resistors below 10 ohm shorted: 2x faster decks, 1.6 nA of 120 (flow/pex_rmerge.tcl)
export PEX_RMIN := 10
# CI (flow/test.sh) runs the first 5 of the 40 Monte Carlo draws on the extracted netlist: an extracted draw costs
# about 10x a schematic one; make signoff runs MC_DRAWS of them (all by default; the committed documents: 5)
CI_MC_DRAWS  := 5
# generated files CI compares with the committed ones, beside the generic ones (flow/block.mk)
CI_DOCS      := blocks/hawkcmp_sh/verilog/hawkcmp_sh_params.vh tests/cases/hawkcmp_sh/verilog_cases.txt blocks/hawkcmp_sh/docs/hand_analysis.md
include ../../flow/block.mk

.PHONY: hand verilog verilog-short verilog-test
hand: netlist           ## docs/hand_analysis.md: each row's first-order estimate beside the simulator's figure
	tclsh analysis/hand_analysis.tcl $(wildcard $(SCH_RES))
verilog:                ## the behavioural model's figures and its test table from the tt simulation
	tclsh verilog/params.tcl $(SCH_RES)
verilog-short:          ## the same from CI's short set (same tt point: CI compares the result with the committed one)
	tclsh verilog/params.tcl $(BUILD)/results/schematic_short.txt
verilog-test:
	$(FLOW)/verilog_test.sh $(CURDIR)

.PHONY: faults
faults:                 ## planted faults (tests/cases/hawkcmp_sh/faults), each must be caught
	tests/faults.sh
# the co-simulation benches (tb_cosim) include the comparator's netlist of the same source; made here only when
# missing (the comparator's own steps make them in a full run, before this block)
CMP_NET := $(ROOT)/build/hawkcmp_comparator/netlist
sim sim-short: $(CMP_NET)/schematic/hawkcmp_comparator.spice
sim-pex: $(CMP_NET)/pex/hawkcmp_comparator.spice
$(CMP_NET)/schematic/hawkcmp_comparator.spice:
	$(MAKE) -C ../hawkcmp_comparator netlist
$(CMP_NET)/pex/hawkcmp_comparator.spice:
	$(MAKE) -C ../hawkcmp_comparator pex
