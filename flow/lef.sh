#!/bin/bash
# make lef: lef/<cell>.lef from Magic (lef write -hide): the block's pins with class/use from the
# layout ports, everything else as obstruction. Checks the pins against the schematic's and SIZE.
set -euo pipefail
. "$(dirname "$0")/layout_common.sh"
B="$BUILD/lef"; mkdir -p "$B" "$BLK/lef"
OUT="$BLK/lef/$TOP.lef"; rm -f "$OUT"
HKB="$B" HKMAG="$MAG" HKTOP=$TOP HKOUT="$OUT" magic_b "$here/lef_write.tcl" >"$REP/lef.log" 2>&1 || true
[ -s "$OUT" ] || { tail "$REP/lef.log" >&2; echo "ERROR: no LEF written" >&2; exit 1; }
pins=$(sed -n 's/^ *PIN \([^ ]*\).*/\1/p' "$OUT" | sort | tr '\n' ' ')
[ "$pins" = "$(ports | tr ' ' '\n' | sort | tr '\n' ' ')" ] || { echo "ERROR: LEF pins are '$pins'" >&2; exit 1; }
size=$(sed -n 's/^ *SIZE \([0-9.]*\) BY \([0-9.]*\) ;.*/\1 \2/p' "$OUT")
# layout bbox from the layout log (size W x H)
read -r bw bh < <(sed -n 's/.* size \([0-9.]*\) x \([0-9.]*\)$/\1 \2/p' "$REP/area.txt")
read -r lw lh <<<"$size"
python3 -c "import sys; a=[float(x) for x in sys.argv[1:]]; sys.exit(0 if abs(a[0]-a[2])<0.01 and abs(a[1]-a[3])<0.01 else 1)" \
  "$lw" "$lh" "$bw" "$bh" || { echo "ERROR: LEF SIZE $lw x $lh differs from layout bbox $bw x $bh" >&2; exit 1; }
echo "lef/$TOP.lef: pins $pins; SIZE $lw x $lh um = layout bbox" | tee "$REP/lef.txt"
