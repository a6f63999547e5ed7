#!/bin/bash
# usage: netlist.sh BLOCKDIR OUTDIR [lvs]
# Writes the xschem netlist of BLOCKDIR/xschem/<cell>.sch as a .subckt (simulation form, or LVS form
# with "lvs"). xschem's library path covers every block's xschem/ (a block may use another's cells).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd); . "$here/env.sh"
[ $# -ge 2 ] || { echo "usage: netlist.sh BLOCKDIR OUTDIR [lvs]" >&2; exit 2; }
blk=$1; out=$2; mode=${3:-sim}
[ -d "$blk/xschem" ] || { echo "ERROR: $blk is not a block folder (no xschem/)" >&2; exit 2; }
cell=$(basename "$(cd "$blk" && pwd)")
mkdir -p "$out"; out=$(cd "$out" && pwd)
libs=""; for d in "$here"/../blocks/*/xschem; do libs="$libs:$(cd "$d" && pwd)"; done
tcl="append XSCHEM_LIBRARY_PATH $libs"; [ "$mode" = lvs ] && tcl="$tcl; set lvs_netlist 1"
cd "$blk/xschem"
rc=0
xschem -n -s -q -x --rcfile "$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc" --tcl "$tcl" \
  -o "$out" -N "$cell.spice" "$cell.sch" </dev/null >"$out/$cell.xschem.log" 2>&1 || rc=$?
# xschem exits 10 on netlist warnings: treat any warning about open/undriven nets as a failure
if [ $rc -ne 0 ] && [ $rc -ne 10 ]; then cat "$out/$cell.xschem.log" >&2; echo "ERROR: xschem failed ($rc)" >&2; exit 1; fi
if grep -qiE "warning|error" "$out/$cell.xschem.log"; then cat "$out/$cell.xschem.log" >&2; echo "ERROR: xschem reported problems for $cell" >&2; exit 1; fi
f="$out/$cell.spice"
[ -s "$f" ] || { echo "ERROR: no netlist written for $cell" >&2; exit 1; }
# top level is written as comments (**.subckt): make it a real subcircuit
sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' "$f"
grep -q "^\.subckt $cell " "$f" || { echo "ERROR: $f has no .subckt $cell" >&2; exit 1; }
# a signed-off block holds no ideal element
if grep -qiE "^\s*[vibegfh][a-z0-9_]* " "$f"; then echo "ERROR: ideal element in $f" >&2; grep -iE "^\s*[vibegfh]" "$f" >&2; exit 1; fi
echo "netlist: $f"
