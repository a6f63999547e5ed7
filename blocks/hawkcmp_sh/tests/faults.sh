#!/bin/bash
# usage: blocks/hawkcmp_sh/tests/faults.sh [clean|short ...]   (make faults: all)
# Fault-injection suite of this block. For each recipe in tests/cases/hawkcmp_sh/faults/ it copies the
# tracked sources (working tree, no build/) to build/hawkcmp_sh/faults/<fault>/, plants the fault there
# (never in the real sources), runs the checks that must catch it with the project's own targets
# (make -C <copy>/blocks/hawkcmp_sh) and flow/run_benches.tcl, and prints per check CAUGHT/ESCAPED/n/a with
# the figure beside its limit and beside the clean design's. Outcomes go to build/hawkcmp_sh/faults/summary.tsv
# (the comparator's format: fault, check, outcome, figure, brief; check is LVS or row:<row>:<source>).
# A datasheet row that fails on the clean design too catches a fault only when the fault takes it clearly
# further (the rule and the clean reference are stated once in flow/faults_lib.sh); otherwise UNATTRIBUTED.
# Exit 0 only if every fault is caught (attributed) by every check that must catch it; 1 if one escapes or is
# only unattributed; 2 if a fault could not be planted, a tool did not run or a failing row could not be judged
# (no clean reference, no figure): a suite that cannot plant or judge is not a passing suite.
#
# Faults and the checks that must catch them (brief: the brief names the check for that fault):
#   clean   (no recipe): the same checks on an unmodified copy: LVS and DRC must pass (else ERROR); the
#           extracted-netlist rows in ROWS (below) are run and kept as the clean reference of the rows. A row
#           that already fails there is a finding of the layout itself (on the datasheet through make sim-pex).
#   short   (short.tcl, layout): the held node g shorted to its neighbour d (a metal2 bridge between
#           sh_boot's g and d stubs in the top cell). Must fail LVS, and on the extracted netlist of the
#           faulty layout (short PVT set, flow/run_benches.tcl -source pex) the droop row at every point,
#           droop_all. The other rows in ROWS are judged and recorded too. This g-d short is the suite's own, not
#           the brief's (the held node shorted to the input node: not planted yet, on docs/not_yet_met.md); the
#           brief's droop row alone (ff, 1.98 V, 125 C) cannot see it: there the short holds about 21 uA whatever
#           the input, wrong but steady (measured: droop -0.43 nA faulty, 0.73 clean; droop_all 1763 nA at
#           ss 1.62 V 125 C; hold_error -21 uA).
# With BASELINE=no (flow/test.sh, make signoff) the clean copy is skipped: the reference for the rows is
# then the tree's own build/hawkcmp_sh/results/pex_short.txt (it must hold them, else ERROR).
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
# the rows run on the extracted netlist: droop_all (3 decks at the short set), always run; more can be named,
# judged and recorded beside it: ROWS="droop_all droop hold_error" (1 and 9 more decks)
ROWS=${ROWS:-"droop_all"}
case " $ROWS " in *" droop_all "*) ;; *) ROWS="droop_all $ROWS";; esac
FAULTS=${*:-$([ "${BASELINE:-yes}" = no ] || echo clean) short}
# the clean copy, when asked for, runs first: it is the reference of the others
case " $FAULTS " in *" clean "*) FAULTS="clean $(echo " $FAULTS " | sed 's/ clean / /g')";; esac
escaped=0; broken=0
summary=()
t0=$(date +%s)

. "$ROOT/flow/faults_lib.sh"

for F in $FAULTS; do
    ts=$(date +%s)
    if [ "$F" = clean ]; then say "=== baseline: unmodified copy (LVS and DRC must pass; the pex rows are the clean reference)"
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
            l=$(row $r "$R/datasheet_pex.txt" "pex ")
            if [ -z "$(row_fields "$l")" ]; then broke "baseline: ${l:-no $r row}"
            elif echo "$l" | grep -q " FAIL$"; then say "    note     $l (fails on the clean layout: its own finding, the reference for the faults)"
            else base_ok "$l"; fi
        done
        ;;
    short)
        mk netlist netlist-lvs layout || { tail "$R/faults.log"; broke "layout of the copy failed"; continue; }
        magic_recipe "$FD/short.tcl" || continue
        if mk -o layout -o netlist-lvs lvs; then escape LVS "LVS: $(grep '^LVS' "$B/reports/lvs.txt")" no
        elif [ -s "$B/reports/lvs.txt" ] && grep -q "^LVS: FAIL" "$B/reports/lvs.txt"; then
            caught LVS "$(grep '^LVS' "$B/reports/lvs.txt"); $(grep -m1 'Final result' "$B/lvs/$CELL.lvs.out" | tr -s ' ')" no
        else tail -5 "$R/faults.log"; broke "LVS did not run"; fi
        mk -o layout pex || { tail "$R/faults.log"; broke "pex of the faulty copy failed"; continue; }
        # proof the extracted netlist carries the short: g and d are one node (only one of the names left)
        # (extresist's sub-nodes g.t3, g.n0 count as g)
        nn=$(awk '!/^[*.+]/ {for (i=2;i<=NF;i++) {n=$i; sub(/\.[tn][0-9]+$/, "", n); if (n=="g"||n=="d") s[n]=1}} END {print length(s)}' "$B/netlist/pex/$CELL.spice")
        [ "$nn" = 1 ] && say "    extracted netlist: g and d are one node" || say "    extracted netlist: g and d still separate nodes ($nn names)"
        bench -set short -source pex -params "$ROWS" || { tail "$R/faults.log"; broke "benches on the extracted netlist did not run"; continue; }
        sheet "$B/results/pex_short.txt" "$R/datasheet.txt"
        for r in $ROWS; do
            if [ $r = droop_all ]; then must_row droop_all pex "$R/datasheet.txt" no
            else
                judge_row $r pex "$R/datasheet.txt" no; rc=$?
                [ $rc = 1 ] && show_row $r pex "$R/datasheet.txt"
                [ $rc = 3 ] && summary+=("$F: note: row:$r:pex gave no figure on the faulty copy (UNATTRIBUTED, not counted)")
            fi
        done
        ;;
    *) broke "unknown fault $F"; continue ;;
    esac
    say "    ($(( $(date +%s) - ts )) s; copy and logs in build/$CELL/faults/$F/)"
done
faults_finish
