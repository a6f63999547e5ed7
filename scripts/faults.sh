#!/bin/bash
# usage: scripts/faults.sh [misize|open|spacing ...]      (make faults: all of them)
# Fault-injection suite (issue 4). For each recipe in tests/cases/faults/ it copies the tracked sources
# (working tree, no build/ or netlist/) to build/faults/<fault>/, plants the fault there (never in the real
# sources), runs the checks that must catch it with the project's own targets/scripts (make -C <copy>),
# and prints per check CAUGHT/ESCAPED with the failing figure beside its limit.
# Exit 0 only if every fault is caught by every check that should catch it; 1 if one escapes; 2 if a
# fault could not be planted or a tool did not run (a suite that cannot plant is not a passing suite).
#
# Faults and the checks that must catch them:
#   clean   (no recipe): the same checks on an unmodified copy must all PASS, otherwise a "caught" below
#           would not be attributable to the planted fault (reported as ERROR).
#   misize  (misize.sh, schematic + layout): side 1's Wilson M1 at 1/4 width. Must fail the trip_error or
#           offset row (schematic, short set). Why M1 and not M3: M3 (the feedback device, gate on in,
#           source on y) at 1/4 width was measured to move the tt trip error only to 2.7/15/25/35/43 nA at
#           I2 = 0.5/5/10/15/19.5 uA (limit 50 nA, row passes; offset 3 sigma 744 nA < 1000): M1 fixes the
#           input-leg current, so M3's width only shifts y by a Vgs difference. The layout is regenerated
#           from the faulty netlist; LVS is expected to MATCH (both views carry the fault) and the
#           extracted netlist must show the quarter-width fingers (proof the layout was planted).
#   open    (open.tcl, layout): MT's drain stubs cut from the tail net. Must fail LVS, and on the
#           extracted netlist the idd_balanced (supply-current floor) and tpd rows.
#   spacing (spacing.tcl, layout): a dummy gate 0.15 um from a mirror finger's gate. make drc must fail,
#           Magic and KLayout totals must both be non-zero and both must name poly.2.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd); . "$here/env.sh"
ROOT=$(cd "$here/.." && pwd)
export PDK_ROOT PDK
FD="$ROOT/tests/cases/faults"
OUT="$ROOT/build/faults"
JOBS=${JOBS:-$(nproc)}
RC="$PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc"
FAULTS=${*:-clean misize open spacing}
escaped=0; broken=0
summary=()
t0=$(date +%s)

say() { echo "$*"; }
caught() { say "    CAUGHT   $1"; }
escape() { say "    ESCAPED  $1"; escaped=$((escaped+1)); summary+=("$F: ESCAPED $1"); }
broke() { say "    ERROR    $1"; broken=$((broken+1)); summary+=("$F: ERROR $1"); }

copy() { # fresh scratch copy of the tracked sources
    D="$OUT/$1"; rm -rf "$D"; mkdir -p "$D"
    ( cd "$ROOT" && git ls-files -z | tar --null --ignore-failed-read -T - -cf - 2>/dev/null ) | tar -xf - -C "$D"
    [ -f "$D/Makefile" ] || { broke "could not copy sources to $D"; return 1; }
}
mk() { make -s -C "$D" "$@" >>"$D/faults.log" 2>&1; }
magic_recipe() { # apply a Magic Tcl recipe to the copy's generated layout
    local log="$D/recipe.log"
    ( cd "$D/mag" && magic -dnull -noconsole -rcfile "$RC" "$1" </dev/null ) >"$log" 2>&1
    if grep -q "HK_ERROR" "$log" || ! grep -q "^HK_FAULT" "$log"; then tail -5 "$log"; broke "recipe $(basename "$1") did not apply"; return 1; fi
    grep "^HK_FAULT" "$log" | sed 's/^/    /'
}
row() { # datasheet line of a row from a datasheet.tcl output file
    grep -E "^$1 " "$2" | head -1 | tr -s ' '
}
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
    else say "=== fault $F: $(sed -n '1s/^# *//p' "$FD/$F".* | head -1)"; fi
    copy "$F" || continue
    case $F in
    clean)
        base_ok() { say "    pass     $1"; }
        base_bad() { say "    FAIL     $1"; broke "baseline: $1"; }
        mk netlist netlist-lvs || { tail "$D/faults.log"; broke "baseline netlist failed"; continue; }
        ( cd "$D" && tclsh scripts/run_benches.tcl -set short -source schematic -params "trip_error" -jobs "$JOBS" ) >>"$D/faults.log" 2>&1 || broke "baseline benches did not run"
        ( cd "$D" && tclsh scripts/datasheet.tcl -results build/results/schematic_short.txt ) >"$D/datasheet_sch.txt" 2>&1
        for r in trip_error; do l=$(row $r "$D/datasheet_sch.txt"); { [ -n "$l" ] && ! echo "$l" | grep -q FAIL; } && base_ok "bench (schematic): $l" || base_bad "bench (schematic): ${l:-no $r row}"; done
        mk layout || { tail "$D/faults.log"; broke "baseline layout failed"; continue; }
        mk -o layout -o netlist-lvs lvs && base_ok "$(grep '^LVS' "$D/build/reports/lvs.txt")" || base_bad "LVS: $(grep '^LVS' "$D/build/reports/lvs.txt" 2>/dev/null)"
        mk -o layout drc && base_ok "DRC: $(head -1 "$D/build/reports/drc_magic.txt"), $(head -1 "$D/build/reports/drc_klayout.txt" | sed 's/ (.*)//')" || base_bad "DRC: $(head -1 "$D/build/reports/drc_magic.txt" 2>/dev/null), $(head -1 "$D/build/reports/drc_klayout.txt" 2>/dev/null)"
        mk -o layout pex || { tail "$D/faults.log"; broke "baseline pex failed"; continue; }
        ( cd "$D" && tclsh scripts/run_benches.tcl -set short -source pex -params "idd_balanced tpd" -jobs "$JOBS" ) >>"$D/faults.log" 2>&1 || broke "baseline pex benches did not run"
        ( cd "$D" && tclsh scripts/datasheet.tcl -results build/results/pex_short.txt ) >"$D/datasheet_pex.txt" 2>&1
        for r in idd_balanced tpd; do l=$(row $r "$D/datasheet_pex.txt"); { [ -n "$l" ] && ! echo "$l" | grep -q FAIL; } && base_ok "bench (pex): $l" || base_bad "bench (pex): ${l:-no $r row}"; done
        ;;
    misize)
        ( cd "$D" && bash "$FD/misize.sh" ) >"$D/recipe.log" 2>&1 || { cat "$D/recipe.log"; broke "recipe misize.sh did not apply"; continue; }
        mk netlist netlist-lvs || { tail "$D/faults.log"; broke "netlist of the faulty copy failed"; continue; }
        grep -E "^XM1 " "$D/netlist/schematic/hawkcmp_comparator.spice" | sed 's/ ad=.*//; s/^/    schematic: /'
        ( cd "$D" && tclsh scripts/run_benches.tcl -set short -source schematic -params "trip_error" -jobs "$JOBS" ) >>"$D/faults.log" 2>&1 \
            || { tail "$D/faults.log"; broke "benches did not run"; continue; }
        ( cd "$D" && tclsh scripts/datasheet.tcl -results build/results/schematic_short.txt ) >"$D/datasheet.txt" 2>&1
        t=$(row trip_error "$D/datasheet.txt"); o=""  # the trip row is enough here: the Monte Carlo takes minutes on 2 cores
        if echo "$t $o" | grep -q FAIL; then
            for l in "$t"; do echo "$l" | grep -q FAIL && caught "bench (schematic): $l" || say "    (pass)   bench (schematic): $l"; done
        else escape "bench (schematic) trip_error/offset: $t | $o"; fi
        # layout carries the same fault: regenerate from the faulty netlist, LVS must still match
        if mk layout && mk -o layout -o netlist-lvs lvs; then
            say "    layout planted, $(grep '^LVS' "$D/build/reports/lvs.txt") (expected: both views carry the fault)"
        else tail -5 "$D/faults.log"; broke "layout/LVS of the faulty copy did not run or did not match"; fi
        # proof the layout carries it: device cells of W=0.5 L=4 used by wilson_in_f in the LVS extraction
        nq=$(python3 - "$D/build/lvs/hawkcmp_comparator.spice" <<'PY'
import sys,re
t=open(sys.argv[1]).read(); cells=set(); n=0
for m in re.finditer(r"^\.subckt (\S+)[^\n]*\n((?:(?!\.ends).*\n)*?)\.ends", t, re.M):
    if re.search(r"nfet_01v8 .*\bw=0\.5 l=4\b", m.group(2)): cells.add(m.group(1))
for m in re.finditer(r"^\.subckt wilson_in_f [^\n]*\n((?:(?!\.ends).*\n)*?)\.ends", t, re.M):
    n += sum(1 for l in m.group(1).splitlines() if l.split() and l.split()[-1] in cells)
print(n)
PY
)
        [ "${nq:-0}" -gt 0 ] && say "    extracted layout: $nq finger(s) W=0.5 L=4 in wilson_in_f (xw1; M1 x4 + its 2 dummies)" || broke "extracted layout shows no quarter-width finger in wilson_in_f"
        ;;
    open)
        mk netlist netlist-lvs layout || { tail "$D/faults.log"; broke "layout of the copy failed"; continue; }
        magic_recipe "$FD/open.tcl" || continue
        if mk -o layout -o netlist-lvs lvs; then escape "LVS: $(grep '^LVS' "$D/build/reports/lvs.txt")"
        elif [ -s "$D/build/reports/lvs.txt" ] && grep -q "^LVS: FAIL" "$D/build/reports/lvs.txt"; then
            caught "LVS: $(grep '^LVS' "$D/build/reports/lvs.txt"); $(grep -m1 'Final result' "$D/build/lvs/hawkcmp_comparator.lvs.out" | tr -s ' ')"
        else tail -5 "$D/faults.log"; broke "LVS did not run"; fi
        mk -o layout pex || { tail "$D/faults.log"; broke "pex of the faulty copy failed"; continue; }
        ( cd "$D" && tclsh scripts/run_benches.tcl -set short -source pex -params "idd_balanced tpd" -jobs "$JOBS" ) >>"$D/faults.log" 2>&1 \
            || { tail "$D/faults.log"; broke "benches on the extracted netlist did not run"; continue; }
        ( cd "$D" && tclsh scripts/datasheet.tcl -results build/results/pex_short.txt ) >"$D/datasheet.txt" 2>&1
        for r in idd_balanced tpd; do need_row_fail $r "$D/datasheet.txt" "bench (pex)"; [ $? = 3 ] && escape "bench (pex): $(row $r "$D/datasheet.txt")"; done
        ;;
    spacing)
        mk netlist-lvs layout || { tail "$D/faults.log"; broke "layout of the copy failed"; continue; }
        magic_recipe "$FD/spacing.tcl" || continue
        if mk -o layout drc; then escape "make drc passed"; else say "    make drc: exit non-zero"; fi
        mt="$D/build/reports/drc_magic.txt"; db="$D/build/gds/hawkcmp_comparator.klayout.lyrdb"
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
    say "    ($(( $(date +%s) - ts )) s; copy and logs in build/faults/$F/)"
done
say ""
say "faults: $(echo $FAULTS | wc -w) run, $escaped escaped check(s), $broken error(s); $(( $(date +%s) - t0 )) s"
for s in "${summary[@]}"; do say "  $s"; done
[ $broken -gt 0 ] && exit 2
[ $escaped -gt 0 ] && exit 1
say "every planted fault was caught by every check that must catch it"
exit 0
