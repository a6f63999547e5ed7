#!/bin/bash
# usage: blocks/hawkcmp_comparator/tests/faults.sh [clean|misize|misize_m3|open|spacing|nostart ...]   (make faults: all)
# Fault-injection suite of this block. For each recipe in tests/cases/hawkcmp_comparator/faults/ it copies
# the tracked sources (working tree, no build/) to build/hawkcmp_comparator/faults/<fault>/, plants the
# fault there (never in the real sources), runs the checks that must catch it with the project's own
# targets (make -C <copy>/blocks/hawkcmp_comparator), and prints per check CAUGHT/ESCAPED/n/a with the
# figure beside its limit and beside the clean design's. Outcomes go to build/hawkcmp_comparator/faults/summary.tsv
# (fault, check, outcome, figure, brief; check is LVS, DRC-magic, DRC-klayout or row:<row>:<source>).
# A datasheet row that fails on the clean design too catches a fault only when the fault takes it clearly
# further (the rule and the clean reference are stated once in flow/faults_lib.sh); otherwise UNATTRIBUTED.
# Exit 0 only if every fault is caught (attributed) by every check that must catch it; 1 if one escapes or is
# only unattributed; 2 if a fault could not be planted, a tool did not run or a failing row could not be judged
# (no clean reference, no figure): a suite that cannot plant or judge is not a passing suite.
#
# Faults and the checks that must catch them (brief: the brief names the check for that fault):
#   clean   (no recipe): the same checks on an unmodified copy, the clean reference (skipped with BASELINE=no:
#           the tree's own build/hawkcmp_comparator/results/ are the reference then). LVS and DRC must pass
#           (else ERROR); its failing rows are the design's own misses (docs/not_yet_met.md), noted.
#   misize  (misize.sh M1, schematic + layout): side 1's Wilson M1 at 1/4 width, the suite's own. Every row with
#           a pass mark is run at the short set (schematic); one must catch it. The layout is regenerated from
#           the faulty netlist; LVS is expected to MATCH (both views carry the fault) and the extracted netlist
#           must show the quarter-width fingers (proof the layout was planted).
#   misize_m3 (misize.sh M3, schematic): the brief's planted fault, the Wilson feedback device M3 (gate on
#           in, source on y) at 1/4 width; every row with a pass mark at the short set; the brief's rows
#           trip_error or offset must catch it (brief). An escape is also listed on docs/not_yet_met.md.
#   open    (open.tcl, layout): the drain stubs of MT and MT2 cut from the tail net. Must fail LVS, and on the
#           extracted netlist the supply-current row idd_balanced (its floor catches a dead tail) and the delay
#           row tpd (brief: LVS, supply current and delay).
#   spacing (spacing.tcl, layout): a dummy gate 0.15 um from a mirror finger's gate. make drc must fail,
#           Magic and KLayout totals must both be non-zero and both must name poly.2 (brief: DRC).
#   nostart (nostart.sh, schematic): the bias cell's start-up injector MS3 removed. Both start-up rows, startup (out's
#           level) and startup_idd (the supply current a running bias draws), at the short set must catch it.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$here/../../.." && pwd); . "$ROOT/flow/env.sh"
CELL=hawkcmp_comparator
export PDK_ROOT PDK
FD="$ROOT/tests/cases/$CELL/faults"
OUT="$ROOT/build/$CELL/faults"
mkdir -p "$OUT"; SUM="$OUT/summary.tsv"; printf '# fault\tcheck\toutcome\tfigure\tbrief\n' > "$SUM"
JOBS=${JOBS:-$(nproc)}
RC="$PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc"
# BASELINE=no: the unmodified tree's checks already ran in this run (flow/test.sh, make signoff), so the clean
# copy is skipped and the tree's own results are the rows' clean reference (flow/faults_lib.sh)
FAULTS=${*:-$([ "${BASELINE:-yes}" = no ] || echo clean) misize misize_m3 open spacing nostart}
# the clean copy, when asked for, runs first: it is the reference of the others
case " $FAULTS " in *" clean "*) FAULTS="clean $(echo " $FAULTS " | sed 's/ clean / /g')";; esac
# rows the extracted netlist runs for the open tail: the supply-current floor and the delay (the brief's)
OPEN_ROWS="idd_balanced tpd"
# rows that must see a bias that stays off after a power-up
NOSTART_ROWS="startup startup_idd"
escaped=0; broken=0
summary=()
t0=$(date +%s)

. "$ROOT/flow/faults_lib.sh"
# the clean copy's rows: a row failing there is the design's own miss (docs/not_yet_met.md), kept as the reference
base_ok() { say "    pass     $1"; }
base_bad() { say "    FAIL     $1"; broke "baseline: $1"; }
base_rows() { # datasheet output, source
    local r l
    for r in $(rows_of "$1" "$2"); do
        l=$(row "$r" "$1" "$2 ")
        if [ -z "$(row_fields "$l")" ]; then broke "baseline: $l"
        elif echo "$l" | grep -q " FAIL$"; then say "    note     $l (fails on the clean design: its own miss, the reference for the faults)"
        else base_ok "$l"; fi
    done
}

for F in $FAULTS; do
    ts=$(date +%s)
    if [ "$F" = clean ]; then say "=== baseline: unmodified copy (LVS and DRC must pass; its rows are the clean reference)"
    else say "=== fault $F: $(sed -n '1s/^# *//p' "$FD/${F%_m3}".* | head -1 | sed "s/device \$1/device $([ $F = misize_m3 ] && echo M3 || echo M1)/")"; fi
    copy "$F" || continue
    case $F in
    clean)
        mk netlist netlist-lvs || { tail "$R/faults.log"; broke "baseline netlist failed"; continue; }
        bench -set short -source schematic -params limits || broke "baseline benches did not run"
        sheet "$B/results/schematic_short.txt" "$R/datasheet_schematic.txt"
        base_rows "$R/datasheet_schematic.txt" schematic
        mk layout || { tail "$R/faults.log"; broke "baseline layout failed"; continue; }
        mk -o layout -o netlist-lvs lvs && base_ok "$(grep '^LVS' "$B/reports/lvs.txt")" || base_bad "LVS: $(grep '^LVS' "$B/reports/lvs.txt" 2>/dev/null)"
        mk -o layout drc && base_ok "DRC: $(head -1 "$B/reports/drc_magic.txt"), $(head -1 "$B/reports/drc_klayout.txt" | sed 's/ (.*)//')" || base_bad "DRC: $(head -1 "$B/reports/drc_magic.txt" 2>/dev/null), $(head -1 "$B/reports/drc_klayout.txt" 2>/dev/null)"
        mk -o layout pex || { tail "$R/faults.log"; broke "baseline pex failed"; continue; }
        bench -set short -source pex -params "$OPEN_ROWS" || broke "baseline pex benches did not run"
        sheet "$B/results/pex_short.txt" "$R/datasheet_pex.txt"
        base_rows "$R/datasheet_pex.txt" pex
        ;;
    misize|misize_m3)
        dev=M1; extra="MD1 MD2"; [ $F = misize_m3 ] && { dev=M3; extra=""; }
        ( cd "$D" && bash "$FD/misize.sh" $dev $extra ) >"$R/recipe.log" 2>&1 || { cat "$R/recipe.log"; broke "recipe misize.sh did not apply"; continue; }
        mk netlist netlist-lvs || { tail "$R/faults.log"; broke "netlist of the faulty copy failed"; continue; }
        sed -n '/^\.subckt wilson_in_f /,/^\.ends/p' "$B/netlist/schematic/$CELL.spice" | grep -E "^X$dev " | sed 's/ ad=.*//; s/^/    schematic: /'
        bench -set short -source schematic -params limits || { tail "$R/faults.log"; broke "benches did not run"; continue; }
        sheet "$B/results/schematic_short.txt" "$R/datasheet.txt"
        # the brief's rows for a mis-size (trip error, offset): one of them must catch misize_m3; any row may catch
        # misize. A row no fault relies on that gives no figure (the output stuck by the fault) is noted, not an error.
        n=0; nb=0; nofig=""; passed=()
        for r in $(rows_of "$R/datasheet.txt" schematic); do
            bf=no; case $r in trip_error|offset) [ $F = misize_m3 ] && bf=yes;; esac
            judge_row "$r" schematic "$R/datasheet.txt" $bf; rc=$?
            case $r in trip_error|offset) [ $rc = 1 ] && { show_row "$r" schematic "$R/datasheet.txt"; passed+=("$r"); }
                                          [ $rc = 0 ] && nb=$((nb+1))
                                          [ $rc = 3 ] && nofig="$nofig $r";; esac
            [ $rc = 0 ] && n=$((n+1))
            [ $rc = 3 ] && summary+=("$F: note: row:$r:schematic gave no figure on the faulty copy (UNATTRIBUTED, not counted)")
        done
        if { [ $F = misize_m3 ] && [ $nb = 0 ]; } || { [ $F = misize ] && [ $n = 0 ]; }; then
            if [ $F = misize_m3 ] && [ -n "$nofig" ]; then
                broke "row:trip_error|offset:schematic: not caught and${nofig} gave no figure: cannot be judged"
            else
                # not caught: the brief's mis-size rows are the ones that escaped (one escape for the fault)
                for r in "${passed[@]}"; do
                    record "row:$r:schematic" ESCAPED "$r schematic: $(row_fields "$(row $r "$R/datasheet.txt" "schematic ")" | awk -F'|' '{printf "worst %s, limit %s, margin %s, passes", $2, $1, $3}')" $([ $F = misize_m3 ] && echo yes || echo no)
                done
                say "    ESCAPED  $([ $F = misize_m3 ] && echo "neither trip_error nor offset (the brief's rows for a mis-size) catches it" || echo "no row with a pass mark catches it")"
                missed "$([ $F = misize_m3 ] && echo "row:trip_error|offset:schematic" || echo "every row:schematic")" "not caught, attributed"
            fi
        fi
        [ $F = misize_m3 ] && { say "    ($(( $(date +%s) - ts )) s; copy and logs in build/$CELL/faults/$F/)"; continue; }
        # layout carries the same fault: regenerate from the faulty netlist, LVS must still match
        if mk layout && mk -o layout -o netlist-lvs lvs; then
            say "    layout planted, $(grep '^LVS' "$B/reports/lvs.txt") (expected: both views carry the fault)"
        else tail -5 "$R/faults.log"; broke "layout/LVS of the faulty copy did not run or did not match"; fi
        # proof the layout carries it: quarter-width fingers (W=0.75 L=4) used by wilson_in_f in the LVS extraction
        nq=$(python3 - "$B/lvs/$CELL.spice" <<'PY'
import sys,re
t=open(sys.argv[1]).read(); cells=set(); n=0
for m in re.finditer(r"^\.subckt (\S+)[^\n]*\n((?:(?!\.ends).*\n)*?)\.ends", t, re.M):
    if re.search(r"nfet_01v8 .*\bw=0\.75 l=4\b", m.group(2)): cells.add(m.group(1))
for m in re.finditer(r"^\.subckt wilson_in_f [^\n]*\n((?:(?!\.ends).*\n)*?)\.ends", t, re.M):
    n += sum(1 for l in m.group(1).splitlines() if l.split() and l.split()[-1] in cells)
print(n)
PY
)
        [ "${nq:-0}" -gt 0 ] && say "    extracted layout: $nq finger(s) W=0.75 L=4 in wilson_in_f (xw1; M1 x4 + its 2 dummies)" || broke "extracted layout shows no quarter-width finger in wilson_in_f"
        ;;
    open)
        mk netlist netlist-lvs layout || { tail "$R/faults.log"; broke "layout of the copy failed"; continue; }
        magic_recipe "$FD/open.tcl" || continue
        if mk -o layout -o netlist-lvs lvs; then escape LVS "LVS: $(grep '^LVS' "$B/reports/lvs.txt")" yes
        elif [ -s "$B/reports/lvs.txt" ] && grep -q "^LVS: FAIL" "$B/reports/lvs.txt"; then
            caught LVS "$(grep '^LVS' "$B/reports/lvs.txt"); $(grep -m1 'Final result' "$B/lvs/$CELL.lvs.out" | tr -s ' ')" yes
        else tail -5 "$R/faults.log"; broke "LVS did not run"; fi
        mk -o layout pex || { tail "$R/faults.log"; broke "pex of the faulty copy failed"; continue; }
        bench -set short -source pex -params "$OPEN_ROWS" || { tail "$R/faults.log"; broke "benches on the extracted netlist did not run"; continue; }
        sheet "$B/results/pex_short.txt" "$R/datasheet.txt"
        for r in $OPEN_ROWS; do must_row $r pex "$R/datasheet.txt" yes; done
        ;;
    spacing)
        mk netlist-lvs layout || { tail "$R/faults.log"; broke "layout of the copy failed"; continue; }
        magic_recipe "$FD/spacing.tcl" || continue
        # make drc itself must fail (both decks' counts below must also name the planted poly.2)
        if mk -o layout drc; then df=0; say "    make drc: exit 0 (passed)"; else df=1; say "    make drc: exit non-zero"; fi
        mt="$B/reports/drc_magic.txt"; db="$B/gds/$CELL.klayout.lyrdb"
        [ -s "$mt" ] && [ -s "$db" ] || { broke "DRC reports missing"; continue; }
        mc=$(sed -n 's/^magic drc(full) errors: //p' "$mt"); kc=$(grep -c "<item>" "$db")
        mp=$(grep "(poly\.2)" "$mt" | sed 's/^ *//' | head -1)
        kp=$(grep -c "<category>'poly\.2'</category>" "$db")
        [ $df = 1 ] && [ "${mc:-0}" -gt 0 ] && [ -n "$mp" ] && caught DRC-magic "Magic drc(full): $mc errors, incl. $mp (limit 0)" yes || escape DRC-magic "Magic drc(full): ${mc:-?} errors, poly.2: ${mp:-none}" yes
        [ $df = 1 ] && [ "$kc" -gt 0 ] && [ "$kp" -gt 0 ] && caught DRC-klayout "KLayout sky130A_mr.drc: $kc items, poly.2: $kp (limit 0)" yes || escape DRC-klayout "KLayout: $kc items, poly.2: $kp" yes
        other=$(grep -v "poly\.2\|errors:" "$mt" | sed 's/^ *//' | paste -sd';' -)
        say "    (collateral of the move, Magic: $other)"
        ;;
    nostart)
        ( cd "$D" && bash "$FD/nostart.sh" ) >"$R/recipe.log" 2>&1 || { cat "$R/recipe.log"; broke "recipe nostart.sh did not apply"; continue; }
        mk netlist || { tail "$R/faults.log"; broke "netlist of the faulty copy failed"; continue; }
        sed -n '/^\.subckt bias /,/^\.ends/p' "$B/netlist/schematic/$CELL.spice" | grep -q "^XMS3 " && { broke "MS3 is still in the faulty copy's netlist"; continue; }
        say "    schematic: bias cell without XMS3"
        bench -set short -source schematic -params "$NOSTART_ROWS" || { tail "$R/faults.log"; broke "benches did not run"; continue; }
        sheet "$B/results/schematic_short.txt" "$R/datasheet.txt"
        for r in $NOSTART_ROWS; do must_row $r schematic "$R/datasheet.txt"; done
        ;;
    *) broke "unknown fault $F"; continue ;;
    esac
    say "    ($(( $(date +%s) - ts )) s; copy and logs in build/$CELL/faults/$F/)"
done
faults_finish
