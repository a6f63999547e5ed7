# hawkcmp_sh: what the generic flow (flow/block.mk) needs to know about this block, and its own steps.
LAYOUT_CELLS := sh_clkgen sh_boot sh_mem sh_reg hawkcmp_sh
CACE_ROWS    := idd
PEX_NETS     := g g d {d xmem.d xmem/d xbt.d xbt/d} x {x xmem.x xmem/x xreg.x xreg/x} c2 {c2 xmem.c2 xreg.c2}
BLOCK_STEPS  :=
TEST_STEPS   :=
include ../../flow/block.mk
