#!/bin/bash
# make drc: Magic drc(full) on the whole block + kit KLayout deck (feol, beol) on Magic's GDS.
set -euo pipefail
. "$(dirname "$0")/layout_common.sh"
B="$BUILD/gds"; mkdir -p "$B"; rm -f "$B/$TOP.gds"
HKB="$B" HKMAG="$MAG" HKTOP=$TOP magic_b "$here/drc_magic.tcl" >"$REP/drc_magic.log" 2>&1 || true
mc=$(sed -n 's/^HK_DRC_COUNT //p' "$REP/drc_magic.log")
[ -n "$mc" ] || { tail -20 "$REP/drc_magic.log" >&2; echo "ERROR: Magic DRC did not run" >&2; exit 1; }
[ -s "$B/$TOP.gds" ] || { echo "ERROR: no GDS written" >&2; exit 1; }
{ echo "magic drc(full) errors: $mc"; grep "^HK_WHY" "$REP/drc_magic.log" | sed 's/^HK_WHY /  /' || true; } > "$REP/drc_magic.txt"
db="$BUILD/gds/$TOP.klayout.lyrdb"; rm -f "$db"
klayout -b -r "$PDK_ROOT/$PDK/libs.tech/klayout/drc/sky130A_mr.drc" -rd input="$B/$TOP.gds" \
  -rd report="$db" -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=4 >"$REP/drc_klayout.log" 2>&1 || true
[ -s "$db" ] || { tail -20 "$REP/drc_klayout.log" >&2; echo "ERROR: KLayout DRC wrote no report" >&2; exit 1; }
kc=$(grep -c "<item>" "$db" || true)
{ echo "klayout sky130A_mr.drc (feol=1 beol=1 offgrid=1; density/fill not run) items: $kc"
  python3 - "$db" <<'PY' || true
import sys,re,collections
t=open(sys.argv[1]).read()
c=collections.Counter(re.findall(r"<item>\s*<tags>[^<]*</tags>\s*<category>'?([^<']*)'?</category>",t))
for k,v in c.most_common(): print("  %s: %d"%(k,v))
PY
} > "$REP/drc_klayout.txt"
cat "$REP/drc_magic.txt" "$REP/drc_klayout.txt"
[ "$mc" = 0 ] && [ "$kc" = 0 ] || { echo "ERROR: DRC errors (magic $mc, klayout $kc)" >&2; exit 1; }
echo "DRC clean (magic 0, klayout 0)"
