#!/bin/bash
# make layout-check: run the structure check on mag/ (must pass) and on two deliberately
# wrong variants written into build/ (pair AAAABBBB; guard ring removed; dummy transistors
# removed) which must fail.
set -uo pipefail
. "$(dirname "$0")/layout_common.sh"
CK="$ROOT/scripts/layout_check.tcl"
out=$(tclsh "$CK" "$ROOT/mag"); rc=$?
echo "$out"
{ echo "$out"; } > "$REP/layout_check.txt"
bad() { # name, sed/awk transform applied to one file
  d="$ROOT/build/layout_check_bad_$1"; rm -rf "$d"; mkdir -p "$d"; cp "$ROOT"/mag/*.mag "$d/"; echo "$d"; }
# variant 1: diff pair reordered AAAABBBB (swap the names of interleaved instances)
d=$(bad pair)
python3 - "$d/diff_stage.mag" <<'PY'
import sys,re
p=sys.argv[1]; t=open(p).read()
blocks=re.findall(r"use \S+\s+(XMN[12]_\d+)\n(?:timestamp.*\n)?transform 1 0 (-?\d+) 0 1 (-?\d+)",t)
xs=sorted(int(b[1]) for b in blocks)
names=sorted([b[0] for b in blocks if b[0].startswith("XMN1")])+sorted([b[0] for b in blocks if b[0].startswith("XMN2")])
pos=dict(zip(names,xs))
def rep(m): return m.group(0).replace("transform 1 0 %s "%m.group(2),"transform 1 0 %d "%pos[m.group(1)])
t=re.sub(r"use \S+\s+(XMN[12]_\d+)\n(?:timestamp.*\n)?transform 1 0 (-?\d+) 0 1 (-?\d+)",rep,t)
open(p,"w").write(t)
PY
o1=$(tclsh "$CK" "$d"); r1=$?
# variant 2: guard ring removed from wilson_in
d=$(bad ring)
python3 - "$d/wilson_in.mag" <<'PY'
import sys,re
p=sys.argv[1]; t=open(p).read()
t=re.sub(r"<< psubdiff(cont)? >>\n(rect.*\n)*","",t)
open(p,"w").write(t)
PY
o2=$(tclsh "$CK" "$d"); r2=$?
# variant 3: real dummy transistors removed (as with the old poly-only dummy stripes)
d=$(bad dummy)
python3 - "$d/wilson_in.mag" "$d/diff_stage.mag" <<'PY'
import sys,re
for p in sys.argv[1:]:
    t=open(p).read()
    t=re.sub(r"use \S+\s+(r\dD\d+|XMD_\w+)\n(?:(?:timestamp|transform|box).*\n)*","",t)
    open(p,"w").write(t)
PY
o3=$(tclsh "$CK" "$d"); r3=$?
{ echo; echo "wrong variant (pair AAAABBBB) -> rc $r1:"; echo "$o1" | grep -E "order|FAIL" | sed 's/^/  /'
  echo "wrong variant (ring removed) -> rc $r2:"; echo "$o2" | grep -E "FAIL" | sed 's/^/  /'
  echo "wrong variant (dummy transistors removed) -> rc $r3:"; echo "$o3" | grep -E "order|FAIL" | sed 's/^/  /'; } | tee -a "$REP/layout_check.txt"
"$ROOT/scripts/layout_summary.sh"
[ $rc = 0 ] || { echo "ERROR: layout-check failed on mag/" >&2; exit 1; }
[ $r1 != 0 ] && [ $r2 != 0 ] && [ $r3 != 0 ] || { echo "ERROR: a wrong variant passed the check" >&2; exit 1; }
echo "layout-check: real layout PASS, all three wrong variants FAIL as expected"
