#!/bin/bash
# make layout-check: the block's structure check (mag/layout_check.tcl: guard rings, common centroid,
# interdigitation, dummies) must pass on its layout and fail on every wrong variant that
# tests/cases/<cell>/layout_wrong/*.py writes into a scratch copy (proof the check can fail).
set -uo pipefail
. "$(dirname "$0")/layout_common.sh"
CK="$MAG/layout_check.tcl"
[ -f "$CK" ] || { echo "ERROR: $CK missing: every block proves its matching structures" >&2; exit 1; }
out=$(tclsh "$CK" "$MAG"); rc=$?
echo "$out" | tee "$REP/layout_check.txt"
nbad=0; nwrong=0
for v in "$ROOT/tests/cases/$TOP/layout_wrong/"*.py; do
  [ -f "$v" ] || continue
  n=$(basename "$v" .py); nwrong=$((nwrong+1))
  d="$BUILD/layout_check_wrong/$n"; rm -rf "$d"; mkdir -p "$d"; cp "$MAG"/*.mag "$d/"
  python3 "$v" "$d" || { echo "ERROR: wrong variant $n could not be written" >&2; exit 1; }
  o=$(tclsh "$CK" "$d"); r=$?
  { echo; echo "wrong variant $n ($(sed -n '1s/^# *//p' "$v")) -> rc $r:"; echo "$o" | grep -E "order|FAIL" | sed 's/^/  /'; } | tee -a "$REP/layout_check.txt"
  [ $r != 0 ] || nbad=$((nbad+1))
done
[ $rc = 0 ] || { echo "ERROR: layout-check failed on $MAG" >&2; exit 1; }
[ $nwrong -gt 0 ] || { echo "ERROR: no wrong variants in tests/cases/$TOP/layout_wrong: the check is unproven" >&2; exit 1; }
[ $nbad = 0 ] || { echo "ERROR: $nbad wrong variant(s) passed the check" >&2; exit 1; }
echo "layout-check: real layout PASS, all $nwrong wrong variants FAIL as expected"
