#!/bin/bash
# make layout: run mag/<cell>.tcl for every cell (subcells first); fail on any Tcl error.
set -euo pipefail
. "$(dirname "$0")/layout_common.sh"
[ -s "$BUILD/netlist/lvs/$TOP.spice" ] || { echo "ERROR: run make netlist-lvs first" >&2; exit 1; }
export HK_NETLIST="$BUILD/netlist/lvs/$TOP.spice" HK_MAG="$MAG" HK_FLOW="$here"
for c in $CELLS; do
  log="$REP/layout_$c.log"
  HKS="$MAG/$c.tcl" magic_b "$here/layout_run.tcl" >"$log" 2>&1 || true
  if grep -q "HK_ERROR\|Cell not saved\|Can't rename" "$log" || ! grep -q "^$c:" "$log"; then
    cat "$log" >&2; echo "ERROR: layout of $c failed" >&2; exit 1; fi
  grep "^$c:" "$log"
done
# drop generated device cells no cell uses any more (left over from earlier sizes)
for f in "$MAG"/sky130_fd_pr__*.mag; do
  c=$(basename "$f" .mag)
  grep -q "^use $c " $(for x in $CELLS; do echo "$MAG/$x.mag"; done) || rm -f "$f"
done
# timestamps only record when Magic wrote the file: zero them (Magic reads 0 as "unknown",
# no timestamp-mismatch warnings) so a re-run with unchanged geometry leaves git clean
sed -i 's/^timestamp [0-9]*$/timestamp 0/' "$MAG"/*.mag
grep "^$TOP:" "$REP/layout_$TOP.log" > "$REP/area.txt"
