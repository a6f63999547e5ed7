#!/bin/bash
# make cace: CACE itself runs the block's datasheet and bench templates at the default conditions
# (tt, 1.8 V, 27 C) for the rows given, writes docs/cace_summary.md, and every figure is compared
# with flow/run_benches.tcl's at the same point (flow/cace_compare.tcl): the two runners must agree.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd); . "$here/env.sh"
ROOT=$(cd "$here/.." && pwd); BLK=$(cd "${HK_BLOCK:?run through make -C blocks/<cell>}" && pwd); TOP=$(basename "$BLK")
rows=${1:?usage: cace.sh "row ..."}
B="$ROOT/build/$TOP"; mkdir -p "$B"
rm -rf "$B/cace"
# CACE exits non-zero when a row fails its limit (it still writes its summary): that is judged below, row by row,
# against the Tcl runner; no summary at all means CACE did not run
"$ROOT/build/venv/bin/cace" "$BLK/cace/$TOP.yaml" -s schematic -p $rows --no-progress-bar -j "${JOBS:-$(nproc)}" \
  --run-path "$B/cace" > "$B/cace.log" 2>&1 || true
ls "$B"/cace/RUN_*/summary.md >/dev/null 2>&1 || { tail -20 "$B/cace.log"; echo "ERROR: CACE did not run (no summary)" >&2; exit 1; }
cp "$B"/cace/RUN_*/summary.md "$BLK/docs/cace_summary.md"
# the status column only (a row's display name may hold the word). A row CACE could not run is an error; a row
# that fails its limit must fail in CACE exactly where it fails in the Tcl runner (flow/cace_compare.tcl)
if grep -qE "Error ❗" "$BLK/docs/cace_summary.md"; then echo "ERROR: CACE could not run a row" >&2; exit 1; fi
# the Tcl runner's figures at the same point: the schematic results of this run (full or short set)
res=""; for f in "$B/results/schematic_full.txt" "$B/results/schematic_short.txt"; do [ -s "$f" ] && { res=$f; break; }; done
if [ -z "$res" ]; then (cd "$ROOT" && tclsh flow/run_benches.tcl -block "$BLK" -set short -source schematic -corners tt -params "$rows" -tag cace); res="$B/results/schematic_short_cace.txt"; fi
tclsh "$here/cace_compare.tcl" "$BLK/cace/$TOP.yaml" "$BLK/docs/cace_summary.md" "$res" "$rows"
