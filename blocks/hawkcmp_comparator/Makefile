# hawkcmp_comparator: what the generic flow (flow/block.mk) needs to know about this block,
# and the block's own steps. `make signoff` here signs off this block alone.
LAYOUT_CELLS := wilson_in diff_stage gain_stage bias hawkcmp_comparator
CACE_ROWS    := trip_error tpd compliance rin idd idd_balanced voh vol line_step
PEX_NETS     := d1 {xd.out xd/out xg/in xg.in} d2 {xd.outd xd/outd xg/ref xg.ref} n1 {xg.n1 xg/n1} n2 {xg.n2 xg/n2} \
                y1 {xd.inp xd/inp xw1/y xw1.y} y2 {xd.inn xd/inn xw2/y xw2.y} tail {xd.tail xd/tail} i1 i1 i2 i2
BLOCK_STEPS  := hand plots verilog verilog-test
TEST_STEPS   := plots-short verilog-short verilog-test
# the delay rows also on the extracted netlist at every PVT point (beyond the sign-off; hot corners are the slowest)
PEX_FULL_ROWS := tpd tpd_corners
# generated files CI compares with the committed ones, beside the generic ones (flow/block.mk)
CI_DOCS      := blocks/hawkcmp_comparator/verilog/hawkcmp_comparator_params.vh tests/cases/hawkcmp_comparator/verilog_cases.txt
include ../../flow/block.mk

.PHONY: hand plots plots-short verilog verilog-short verilog-test faults
hand: netlist           ## docs/hand_analysis.md: the paper's equations beside the simulator
	tclsh analysis/hand_analysis.tcl
plots: setup            ## transfer, delay waveform, Monte Carlo histogram for the datasheet
	$(ROOT)/build/venv/bin/python cace/plots.py $(BUILD)/sim/schematic_$(SET) $(SCH_RES) docs/plots
plots-short: setup      ## the same plots from CI's short set (into build/, not docs/)
	$(ROOT)/build/venv/bin/python cace/plots.py $(BUILD)/sim/schematic_short $(BUILD)/results/schematic_short.txt $(BUILD)/plots
verilog:                ## the behavioural model's figures and its test table from the tt simulation
	tclsh verilog/params.tcl $(SCH_RES)
verilog-short:          ## the same from CI's short set (same tt point: CI compares the result with the committed one)
	tclsh verilog/params.tcl $(BUILD)/results/schematic_short.txt
verilog-test:
	$(FLOW)/verilog_test.sh $(CURDIR)
faults:                 ## planted faults (tests/cases/hawkcmp_comparator/faults), each must be caught
	tests/faults.sh
