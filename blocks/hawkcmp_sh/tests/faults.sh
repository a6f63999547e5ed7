#!/bin/bash
# usage: blocks/hawkcmp_sh/tests/faults.sh [clean|short ...]   (make faults: all)
# Fault-injection suite of this block. For each recipe in tests/cases/hawkcmp_sh/faults/ it copies the
# tracked sources (working tree, no build/) to build/hawkcmp_sh/faults/<fault>/, plants the fault there
# (never in the real sources), runs the checks that must catch it with the project's own targets
# (make -C <copy>/blocks/hawkcmp_sh) and flow/run_benches.tcl, and prints per check CAUGHT/ESCAPED with
# the failing figure beside its limit. Outcomes go to build/hawkcmp_sh/faults/summary.tsv (the
# comparator's format: fault, check, outcome, figure, brief).
# Exit 0 only if every fault is caught by every check that should catch it; 1 if one escapes; 2 if a
# fault could not be planted or a tool did not run (a suite that cannot plant is not a passing suite).
#
# Faults and the checks that must catch them:
#   clean   (no recipe): the same checks on an unmodified copy: LVS and DRC must pass (else ERROR); the
#           extracted-netlist rows in ROWS (below) are run and their status kept as the
#           reference for the short below. A row that already fails on the clean copy is a finding of
#           the layout itself (reported, and on the datasheet through make sim-pex), not of this suite:
#           it counts as catching a fault only as described under short.
#   short   (short.tcl, layout): the held node g shorted to its neighbour d (a metal2 bridge between
#           sh_boot's g and d stubs in the top cell). Must fail LVS, and on the extracted netlist of the
#           faulty layout at least one of the rows in ROWS must fail (short PVT set,
#           flow/run_benches.tcl -source pex). A row that fails on the clean copy too counts only when the
#           fault takes it at least 10x further past its limit (margin); otherwise it is UNATTRIBUTED.
# With BASELINE=no (flow/test.sh, make signoff) the clean copy is skipped: the reference for the rows is
# then the tree's own build/hawkcmp_sh/results/pex_short.txt when it holds them.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$here/../../.." && pwd); . "$ROOT/flow/env.sh"
CELL=hawkcmp_sh
export PDK_ROOT PDK
FD="$ROOT/tests/cases/$CELL/faults"
OUT="$ROOT/build/$CELL/faults"
mkdir -p "$OUT"; SUM="$OUT/summary.tsv"; printf '# fault\tcheck\toutcome\tfigure\tbrief\n' > "$SUM"
JOBS=${JOBS:-4}
RC="$PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc"
# the rows run on the faulty extracted netlist: droop (3 decks; it read 1763 nA against 50 on the planted short, and
# hold_error -21 uA); more can be named: ROWS="droop hold_error settle_err" (9 and 3 more extracted decks)
ROWS=${ROWS:-"droop"}
FAULTS=${*:-$([ "${BASELINE:-yes}" = no ] || echo clean) short}
escaped=0; broken=0
summary=()
t0=$(date +%s)

. "$ROOT/flow/faults_lib.sh"
margin() { echo "$1" | sed -n 's/.* margin *\([-0-9.eE+]*\).*/\1/p'; }
# reference status of the rows on an unmodified layout: this run's clean copy, else the tree's results
REF=""
ref_sheet() {
    [ -n "$REF" ] && return 0
    if [ -s "$OUT/clean/datasheet_pex.txt" ] && [ "${BASELINE:-yes}" != no ]; then REF="$OUT/clean/datasheet_pex.txt"; return 0; fi
    local t="$ROOT/build/$CELL/results/pex_short.txt"
    if [ -s "$t" ]; then
        ( cd "$ROOT" && tclsh flow/datasheet.tcl -block "blocks/$CELL" -results "$t" ) > "$OUT/reference_pex.txt" 2>&1
        for r in $ROWS; do grep -qE "^$r " "$OUT/reference_pex.txt" || { REF=""; return 1; }; done
        REF="$OUT/reference_pex.txt"; return 0
    fi
    return 1
}

for F in $FAULTS; do
    ts=$(date +%s)
    if [ "$F" = clean ]; then say "=== baseline: unmodified copy (LVS and DRC must pass; the pex rows are the reference)"
    else say "=== fault $F: $(sed -n '1s/^# *//p' "$FD/$F".* 2>/dev/null | head -1)"; fi
    copy "$F" || continue
    case $F in
    clean)
        base_ok() { say "    pass     $1"; }
        base_bad() { say "    FAIL     $1"; broke "baseline: $1"; }
        mk netlist netlist-lvs layout || { tail "$R/faults.log"; broke "baseline layout failed"; continue; }
        mk -o layout -o netlist-lvs lvs && base_ok "$(grep '^LVS' "$B/reports/lvs.txt")" || base_bad "LVS: $(grep '^LVS' "$B/reports/lvs.txt" 2>/dev/null)"
        mk -o layout drc && base_ok "DRC: $(head -1 "$B/reports/drc_magic.txt"), $(head -1 "$B/reports/drc_klayout.txt" | sed 's/ (.*)//')" || base_bad "DRC: $(head -1 "$B/reports/drc_magic.txt" 2>/dev/null), $(head -1 "$B/reports/drc_klayout.txt" 2>/dev/null)"
        mk -o layout pex || { tail "$R/faults.log"; broke "baseline pex failed"; continue; }
        bench -set short -source pex -params "$ROWS" || { broke "baseline pex benches did not run"; continue; }
        sheet "$B/results/pex_short.txt" "$R/datasheet_pex.txt"
        for r in $ROWS; do
            l=$(row $r "$R/datasheet_pex.txt")
            if [ -z "$l" ]; then broke "baseline: no $r row"
            elif echo "$l" | grep -q FAIL; then say "    note     bench (pex) fails on the clean copy (a layout finding; not counted for the faults): $l"
            else base_ok "bench (pex): $l"; fi
        done
        ;;
    short)
        mk netlist netlist-lvs layout || { tail "$R/faults.log"; broke "layout of the copy failed"; continue; }
        magic_recipe "$FD/short.tcl" || continue
        if mk -o layout -o netlist-lvs lvs; then escape "LVS: $(grep '^LVS' "$B/reports/lvs.txt")"
        elif [ -s "$B/reports/lvs.txt" ] && grep -q "^LVS: FAIL" "$B/reports/lvs.txt"; then
            caught "LVS: $(grep '^LVS' "$B/reports/lvs.txt"); $(grep -m1 'Final result' "$B/lvs/$CELL.lvs.out" | tr -s ' ')"
        else tail -5 "$R/faults.log"; broke "LVS did not run"; fi
        mk -o layout pex || { tail "$R/faults.log"; broke "pex of the faulty copy failed"; continue; }
        # proof the extracted netlist carries the short: g and d are one node (only one of the names left)
        # (extresist's sub-nodes g.t3, g.n0 count as g)
        nn=$(awk '!/^[*.+]/ {for (i=2;i<=NF;i++) {n=$i; sub(/\.[tn][0-9]+$/, "", n); if (n=="g"||n=="d") s[n]=1}} END {print length(s)}' "$B/netlist/pex/$CELL.spice")
        [ "$nn" = 1 ] && say "    extracted netlist: g and d are one node" || say "    extracted netlist: g and d still separate nodes ($nn names)"
        bench -set short -source pex -params "$ROWS" || { tail "$R/faults.log"; broke "benches on the extracted netlist did not run"; continue; }
        sheet "$B/results/pex_short.txt" "$R/datasheet.txt"
        ref_sheet || say "    (no clean reference for the rows: every failing row counts)"
        n=0
        for r in $ROWS; do
            l=$(row $r "$R/datasheet.txt")
            if [ -z "$l" ]; then broke "bench (pex): row $r not in the datasheet output"; continue; fi
            # a bench that gave no figure is a broken check, not a caught fault
            if echo "$l" | grep -q "no figure"; then broke "bench (pex): $l"; continue; fi
            if ! echo "$l" | grep -q FAIL; then say "    pass     bench (pex): $l"; continue; fi
            if [ -n "$REF" ] && row $r "$REF" | grep -q FAIL; then
                # failing on the clean layout too: counts only if the fault takes it 10x further past the limit
                cl=$(row $r "$REF" | sed 's/.*worst *//')
                if awk -v a="$(margin "$l")" -v b="$(margin "$(row $r "$REF")")" 'BEGIN {exit !(a < 0 && b < 0 && -a >= -10*b)}'; then
                    caught "bench (pex): $l (clean layout: $cl)"; n=$((n+1))
                else
                    say "    n/a      bench (pex): $l (fails on the clean layout too: $cl)"
                    record "bench (pex): $l (fails on the clean layout too: $cl)" UNATTRIBUTED no
                fi
                continue
            fi
            caught "bench (pex): $l"; n=$((n+1))
        done
        [ $n -gt 0 ] || escape "bench (pex): none of $ROWS fails where the clean layout passes"
        ;;
    *) broke "unknown fault $F"; continue ;;
    esac
    say "    ($(( $(date +%s) - ts )) s; copy and logs in build/$CELL/faults/$F/)"
done
faults_finish
