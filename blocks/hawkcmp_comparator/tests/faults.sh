#!/bin/bash
# usage: blocks/hawkcmp_comparator/tests/faults.sh [misize|misize_m3|open|spacing ...]   (make faults: all)
# Fault-injection suite of this block. For each recipe in tests/cases/hawkcmp_comparator/faults/ it copies
# the tracked sources (working tree, no build/) to build/hawkcmp_comparator/faults/<fault>/, plants the
# fault there (never in the real sources), runs the checks that must catch it with the project's own
# targets (make -C <copy>/blocks/hawkcmp_comparator), and prints per check CAUGHT/ESCAPED with the
# failing figure beside its limit. Outcomes go to build/hawkcmp_comparator/faults/summary.tsv.
# Exit 0 only if every fault is caught by every check that should catch it; 1 if one escapes; 2 if a
# fault could not be planted or a tool did not run (a suite that cannot plant is not a passing suite).
# The brief's own planted mis-size (misize_m3) is the exception: if no row catches it, that is a brief
# figure not yet met, written to the summary (and so to docs/not_yet_met.md) with its measured figures,
# not a failure of the suite; the circuit is not made more fragile to catch it.
#
# Faults and the checks that must catch them:
#   clean   (no recipe): the same checks on an unmodified copy must all PASS, otherwise a "caught" below
#           would not be attributable to the planted fault (reported as ERROR).
#   misize  (misize.sh M1, schematic + layout): side 1's Wilson M1 at 1/4 width. Every row with a pass
#           mark is run at the short set (schematic); one must fail. The layout is regenerated from the
#           faulty netlist; LVS is expected to MATCH (both views carry the fault) and the extracted netlist
#           must show the quarter-width fingers (proof the layout was planted).
#   misize_m3 (misize.sh M3, schematic): the brief's planted fault, the Wilson feedback device M3 (gate on
#           in, source on y) at 1/4 width; every row with a pass mark at the short set. M1 fixes the
#           input-leg current, so M3's width only shifts y by a Vgs difference: it may escape (see above).
#   open    (open.tcl, layout): the drain stubs of MT and MT2 cut from the tail net. Must fail LVS, and on the
#           extracted netlist the idd_balanced (supply-current floor) and tpd rows.
#   spacing (spacing.tcl, layout): a dummy gate 0.15 um from a mirror finger's gate. make drc must fail,
#           Magic and KLayout totals must both be non-zero and both must name poly.2.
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
# BASELINE=no: the unmodified tree's checks already ran in this run (flow/test.sh), so the clean copy is skipped
FAULTS=${*:-$([ "${BASELINE:-yes}" = no ] || echo clean) misize misize_m3 open spacing}
escaped=0; broken=0
summary=()
t0=$(date +%s)

. "$ROOT/flow/faults_lib.sh"
# the brief's own fault escaping: listed as not yet met, not a suite failure
brief_escape() { say "    ESCAPED  $1 (the brief's planted fault: on docs/not_yet_met.md)"; record "$1" ESCAPED yes; }
# a datasheet row must FAIL: prints the measured figure vs limit
need_row_fail() { # row, datasheet output file, label
    local l; l=$(row "$1" "$2")
    if [ -z "$l" ]; then broke "$3: row $1 not in the datasheet output"; return 1
    elif echo "$l" | grep -q "FAIL"; then caught "$3: $l"; return 0
    else return 3; fi
}

for F in $FAULTS; do
    ts=$(date +%s)
    if [ "$F" = clean ]; then say "=== baseline: unmodified copy, every check below must pass"
    else say "=== fault $F: $(sed -n '1s/^# *//p' "$FD/${F%_m3}".* | head -1 | sed "s/device \$1/device $([ $F = misize_m3 ] && echo M3 || echo M1)/")"; fi
    copy "$F" || continue
    case $F in
    clean)
        base_ok() { say "    pass     $1"; }
        base_bad() { say "    FAIL     $1"; broke "baseline: $1"; }
        mk netlist netlist-lvs || { tail "$R/faults.log"; broke "baseline netlist failed"; continue; }
        bench -set short -source schematic -params limits || broke "baseline benches did not run"
        sheet "$B/results/schematic_short.txt" "$R/datasheet_sch.txt"
        grep -q "FAIL" "$R/datasheet_sch.txt" && base_bad "bench (schematic): $(grep FAIL "$R/datasheet_sch.txt" | head -3 | tr -s ' ')" \
            || base_ok "bench (schematic): $(tail -1 "$R/datasheet_sch.txt")"
        mk layout || { tail "$R/faults.log"; broke "baseline layout failed"; continue; }
        mk -o layout -o netlist-lvs lvs && base_ok "$(grep '^LVS' "$B/reports/lvs.txt")" || base_bad "LVS: $(grep '^LVS' "$B/reports/lvs.txt" 2>/dev/null)"
        mk -o layout drc && base_ok "DRC: $(head -1 "$B/reports/drc_magic.txt"), $(head -1 "$B/reports/drc_klayout.txt" | sed 's/ (.*)//')" || base_bad "DRC: $(head -1 "$B/reports/drc_magic.txt" 2>/dev/null), $(head -1 "$B/reports/drc_klayout.txt" 2>/dev/null)"
        mk -o layout pex || { tail "$R/faults.log"; broke "baseline pex failed"; continue; }
        bench -set short -source pex -params "idd_balanced tpd" || broke "baseline pex benches did not run"
        sheet "$B/results/pex_short.txt" "$R/datasheet_pex.txt"
        for r in idd_balanced tpd; do l=$(row $r "$R/datasheet_pex.txt"); { [ -n "$l" ] && ! echo "$l" | grep -q FAIL; } && base_ok "bench (pex): $l" || base_bad "bench (pex): ${l:-no $r row}"; done
        ;;
    misize|misize_m3)
        dev=M1; extra="MD1 MD2"; [ $F = misize_m3 ] && { dev=M3; extra=""; }
        ( cd "$D" && bash "$FD/misize.sh" $dev $extra ) >"$R/recipe.log" 2>&1 || { cat "$R/recipe.log"; broke "recipe misize.sh did not apply"; continue; }
        mk netlist netlist-lvs || { tail "$R/faults.log"; broke "netlist of the faulty copy failed"; continue; }
        sed -n '/^\.subckt wilson_in_f /,/^\.ends/p' "$B/netlist/schematic/$CELL.spice" | grep -E "^X$dev " | sed 's/ ad=.*//; s/^/    schematic: /'
        bench -set short -source schematic -params limits || { tail "$R/faults.log"; broke "benches did not run"; continue; }
        sheet "$B/results/schematic_short.txt" "$R/datasheet.txt"
        fails=$(grep "FAIL" "$R/datasheet.txt" | tr -s ' ')
        trip=$(row trip_error "$R/datasheet.txt"); off=$(row offset "$R/datasheet.txt")
        if [ -n "$fails" ]; then while read -r l; do caught "bench (schematic): $l"; done <<<"$fails"
        elif [ $F = misize_m3 ]; then brief_escape "bench (schematic), every row passes: $trip; $off"
        else escape "bench (schematic), every row passes: $trip; $off"; fi
        [ $F = misize_m3 ] && continue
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
        if mk -o layout -o netlist-lvs lvs; then escape "LVS: $(grep '^LVS' "$B/reports/lvs.txt")"
        elif [ -s "$B/reports/lvs.txt" ] && grep -q "^LVS: FAIL" "$B/reports/lvs.txt"; then
            caught "LVS: $(grep '^LVS' "$B/reports/lvs.txt"); $(grep -m1 'Final result' "$B/lvs/$CELL.lvs.out" | tr -s ' ')"
        else tail -5 "$R/faults.log"; broke "LVS did not run"; fi
        mk -o layout pex || { tail "$R/faults.log"; broke "pex of the faulty copy failed"; continue; }
        bench -set short -source pex -params "idd_balanced tpd" || { tail "$R/faults.log"; broke "benches on the extracted netlist did not run"; continue; }
        sheet "$B/results/pex_short.txt" "$R/datasheet.txt"
        for r in idd_balanced tpd; do need_row_fail $r "$R/datasheet.txt" "bench (pex)"; [ $? = 3 ] && escape "bench (pex): $(row $r "$R/datasheet.txt")"; done
        ;;
    spacing)
        mk netlist-lvs layout || { tail "$R/faults.log"; broke "layout of the copy failed"; continue; }
        magic_recipe "$FD/spacing.tcl" || continue
        if mk -o layout drc; then escape "make drc passed"; else say "    make drc: exit non-zero"; fi
        mt="$B/reports/drc_magic.txt"; db="$B/gds/$CELL.klayout.lyrdb"
        [ -s "$mt" ] && [ -s "$db" ] || { broke "DRC reports missing"; continue; }
        mc=$(sed -n 's/^magic drc(full) errors: //p' "$mt"); kc=$(grep -c "<item>" "$db")
        mp=$(grep "(poly\.2)" "$mt" | sed 's/^ *//' | head -1)
        kp=$(grep -c "<category>'poly\.2'</category>" "$db")
        [ "${mc:-0}" -gt 0 ] && [ -n "$mp" ] && caught "Magic drc(full): $mc errors, incl. $mp (limit 0)" || escape "Magic drc(full): ${mc:-?} errors, poly.2: ${mp:-none}"
        [ "$kc" -gt 0 ] && [ "$kp" -gt 0 ] && caught "KLayout sky130A_mr.drc: $kc items, poly.2: $kp (limit 0)" || escape "KLayout: $kc items, poly.2: $kp"
        other=$(grep -v "poly\.2\|errors:" "$mt" | sed 's/^ *//' | paste -sd';' -)
        say "    (collateral of the move, Magic: $other)"
        ;;
    *) broke "unknown fault $F"; continue ;;
    esac
    say "    ($(( $(date +%s) - ts )) s; copy and logs in build/$CELL/faults/$F/)"
done
faults_finish
