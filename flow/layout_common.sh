# shared by the layout/drc/lvs/pex/lef scripts: which block, where its views and build folder are
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); . "$here/env.sh"
ROOT=$(cd "$here/.." && pwd)
[ -n "${HK_BLOCK:-}" ] && [ -d "$HK_BLOCK/mag" ] || { echo "ERROR: HK_BLOCK is not a block folder (run through make -C blocks/<cell>)" >&2; exit 2; }
BLK=$(cd "$HK_BLOCK" && pwd)
TOP=$(basename "$BLK")
MAG="$BLK/mag"
BUILD="$ROOT/build/$TOP"
CELLS=${HK_CELLS:?ERROR: LAYOUT_CELLS not set in $BLK/Makefile}
RC="$PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc"
REP="$BUILD/reports"; mkdir -p "$REP"
# the block's ports in order, from its schematic netlist (the interface every view must keep)
ports() { sed -n "s/^\.subckt $TOP //p" "$BUILD/netlist/lvs/$TOP.spice" | head -1 | tr -s ' ' | sed 's/ *$//'; }
magic_b() { magic -dnull -noconsole -rcfile "$RC" "$@" </dev/null; }
