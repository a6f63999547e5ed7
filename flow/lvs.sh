#!/bin/bash
# make lvs: Magic ext2spice lvs of the block vs its xschem LVS netlist with netgen (kit setup).
# netgen exits 0 on mismatch: the report is read here.
set -euo pipefail
. "$(dirname "$0")/layout_common.sh"
B="$BUILD/lvs"; mkdir -p "$B"; rm -f "$B/$TOP.spice" "$B/$TOP.lvs.out"
SCH="$BUILD/netlist/lvs/$TOP.spice"
[ -s "$SCH" ] || { echo "ERROR: run make netlist-lvs first" >&2; exit 1; }
HKB="$B" HKMAG="$MAG" HKTOP=$TOP magic_b "$here/lvs_extract.tcl" >"$REP/lvs_extract.log" 2>&1 || true
[ -s "$B/$TOP.spice" ] || { tail "$REP/lvs_extract.log" >&2; echo "ERROR: extraction failed" >&2; exit 1; }
( cd "$B" && netgen -batch lvs "$TOP.spice $TOP" "$SCH $TOP" "$PDK_ROOT/$PDK/libs.tech/netgen/sky130A_setup.tcl" \
    "$TOP.lvs.out" -json ) >"$REP/lvs_netgen.log" 2>&1 || true
R="$B/$TOP.lvs.out"
[ -s "$R" ] || { echo "ERROR: netgen wrote no report" >&2; exit 1; }
ok=1; why=""
grep -q "Final result: Circuits match uniquely" "$R" || { ok=0; why="$why no-unique-match"; }
grep -qi "Property errors" "$R" && { ok=0; why="$why property-errors"; }
for c in $CELLS; do
  grep -qiE "(^|[^a-z_])$c[^a-z_].*black box|black box.*[^a-z_]$c([^a-z_]|$)" "$REP/lvs_netgen.log" "$R" && { ok=0; why="$why blackbox:$c"; }
done
res=$(grep "Final result" "$R" | tail -1)
{ echo "netgen: $res"
  grep -E "^(Device classes|Final result|Netlists match)" "$R" | sort | uniq -c | sed 's/^ */  /'
  [ $ok = 1 ] && echo "LVS: PASS" || echo "LVS: FAIL ($why)"; } > "$REP/lvs.txt"
cat "$REP/lvs.txt"
[ $ok = 1 ] || exit 1
