# Helpers shared by the blocks' fault suites (blocks/<cell>/tests/faults.sh), sourced after the suite has set
# ROOT, CELL, OUT, SUM, JOBS, RC and the counters escaped, broken and the array summary. A suite plants a fault
# F in a copy R of the tracked sources (copy), runs the project's own targets there (mk, bench, sheet) and
# reports each check with caught / escape / unattributed / broke, which also write SUM.
#
# SUM (build/<cell>/faults/summary.tsv), one line per fault and check, machine-readable:
#   fault   the planted fault (recipe name)
#   check   LVS | DRC-magic | DRC-klayout | row:<row>:<source>   (source: schematic or pex)
#   outcome CAUGHT | ESCAPED | UNATTRIBUTED
#   figure  what was measured (the datasheet line, and the clean reference's figure for a row)
#   brief   yes if the brief itself names this check for this fault, else no
# so a later step can ask e.g. "was open CAUGHT by LVS, by row:idd_balanced:pex and by row:tpd:pex?".
#
# ---- When does a datasheet row catch a fault? (one rule for every suite) ----
# A row that passes on the clean design and fails on the faulty copy catches the fault (CAUGHT).
# A row that fails on the clean design too catches it only when the fault takes it clearly further:
#   (a) the faulty figure's excess over the limit (minus the datasheet's margin) is at least FAULT_EXCESS_X = 2
#       times the clean figure's excess, AND
#   (b) the worst figure moved by more than the simulator's noise, FAULT_NOISE_REL = 2 % of the larger of
#       |limit| and |clean figure|.
# Otherwise it is UNATTRIBUTED: recorded, never counted as a catch.
# Why 2x: the figure then moved by at least the clean design's own shortfall (excess_f - excess_c >= excess_c),
# so at least half of the faulty excess is the fault's own, and once the design meets its limit the same move
# alone would still fail the row. 10x (the sample-and-hold suite's earlier rule) rejects plain catches: a dead
# tail that takes the extracted delay from a clean 29 ns to about 99 ns (limit 5; measured with a delay bench that
# reports the rest of the window when out never switches) is 3.9x the clean excess, and clearly the fault's.
# Why 2 %: the decks are fixed (fixed seeds, one thread), so the same netlist gives the same figure; what moves a
# figure without a cause is the numerics around a changed netlist (ngspice reltol 1e-3, the flow's own model
# check accepts 1e-3), model variants of the same kit (about 1 %, docs toolchain notes), and the datasheet line
# the suites read carries 3 significant digits (up to 1 % of a figure). Condition (b) only matters for a row that
# barely fails clean (e.g. 51.4 nA against 50), where 2x its excess is still within that noise.
# The clean reference: with BASELINE=no (flow/test.sh, make signoff) the tree's own results in
# build/<cell>/results/ (schematic: schematic_short.txt if present, else schematic_full.txt; pex: pex_short.txt),
# evaluated with flow/datasheet.tcl exactly as the faulty copy's; otherwise this or an earlier run's clean copy
# (build/<cell>/faults/clean/datasheet_<source>.txt). A full-set reference against a short-set faulty run is
# conservative: its worst figure is at least the short set's (more PVT points). A failing row without a clean figure to hold it against
# cannot be judged: UNATTRIBUTED and ERROR (exit 2). A faulty row that passes needs no reference (not caught).
# A bench that gives no figure on the faulty copy is a broken check, not a catch: UNATTRIBUTED, and an ERROR
# where that row is one that must catch the fault (a row no fault relies on is noted in the closing summary).
FAULT_EXCESS_X=2
FAULT_NOISE_REL=0.02

say() { echo "$*"; }
record() { # check, outcome, figure, brief
    printf '%s\t%s\t%s\t%s\t%s\n' "$F" "$1" "$2" "$(echo "$3" | tr '\t' ' ')" "${4:-no}" >> "$SUM"
}
# check, text, [brief yes|no]
caught() { say "    CAUGHT   $2"; record "$1" CAUGHT "$2" "${3:-no}"; }
escape() { say "    ESCAPED  $2"; escaped=$((escaped+1)); summary+=("$F: ESCAPED $1: $2"); record "$1" ESCAPED "$2" "${3:-no}"; }
unattributed() { say "    n/a      $2"; record "$1" UNATTRIBUTED "$2" "${3:-no}"; }
# a check that must catch F did not (its line is already recorded, e.g. UNATTRIBUTED): counts as an escape
missed() { escaped=$((escaped+1)); summary+=("$F: NOT CAUGHT $1 ($2)"); }
broke() { say "    ERROR    $*"; broken=$((broken+1)); summary+=("$F: ERROR $*"); }

copy() { # fresh scratch copy of the tracked sources (working tree)
    R="$OUT/$1"; rm -rf "$R"; mkdir -p "$R"
    ( cd "$ROOT" && git ls-files -z --cached --others --exclude-standard | tar --null --ignore-failed-read -T - -cf - 2>/dev/null ) | tar -xf - -C "$R"
    D="$R/blocks/$CELL"; B="$R/build/$CELL"; mkdir -p "$R/build"
    # the venv and the reduced models are shared with the real tree (read only here)
    [ -d "$ROOT/build/models" ] && ln -s "$ROOT/build/models" "$R/build/models"
    [ -f "$D/Makefile" ] || { broke "could not copy sources to $R"; return 1; }
}
# (PEX_NETS empty: the per-net wiring C belongs to the real tree's physical note; a planted short merges the nets)
mk() { make -s -C "$D" PEX_NETS= "$@" >>"$R/faults.log" 2>&1; }
bench() { ( cd "$R" && tclsh flow/run_benches.tcl -block "$D" -jobs "$JOBS" "$@" ) >>"$R/faults.log" 2>&1; }
sheet() { ( cd "$R" && tclsh flow/datasheet.tcl -block "$D" -results "$1" ) > "$2" 2>&1; }
magic_recipe() { # apply a Magic Tcl recipe to the copy's generated layout
    local log="$R/recipe.log"
    ( cd "$D/mag" && HK_NETLIST="$B/netlist/lvs/$CELL.spice" magic -dnull -noconsole -rcfile "$RC" "$1" </dev/null ) >"$log" 2>&1
    if grep -q "HK_ERROR" "$log" || ! grep -q "^HK_FAULT" "$log"; then tail -5 "$log"; broke "recipe $(basename "$1") did not apply"; return 1; fi
    grep "^HK_FAULT" "$log" | sed 's/^/    /'
}
row() { # datasheet line of a row (optionally of one source) from a datasheet.tcl output file
    grep -E "^$1 +${3:-}" "$2" | head -1 | tr -s ' '
}
# the rows a datasheet.tcl output holds for a source (any status)
rows_of() { awk -v s="$2" '$2 == s && $3 == "limit" {print $1} $2 == s && $3 ~ /^FAIL:/ {print $1}' "$1"; }

# ---- clean reference ----
rm -f "$OUT"/reference_*
REF_NOTED=""; REF_F=""
ref_file() { # source -> sets REF_F to the clean reference's datasheet output for it; returns 1 if there is none
    local src=$1 f t="" c
    REF_F=""
    if [ "${BASELINE:-yes}" = no ]; then
        f="$OUT/reference_$src.txt"
        if [ ! -s "$f" ]; then
            # the run that called the suite names its own results (make signoff: FAULT_REF_SCHEMATIC/FAULT_REF_PEX, the
            # results of its SET): a results file left in build/ by an earlier run of other sizes is never the reference
            case $src in
                schematic) if [ -n "${FAULT_REF_SCHEMATIC:-}" ]; then t=$FAULT_REF_SCHEMATIC; [ -s "$t" ] || return 1
                           else for c in schematic_short schematic_full; do
                               [ -s "$ROOT/build/$CELL/results/$c.txt" ] && { t="$ROOT/build/$CELL/results/$c.txt"; break; }; done; fi ;;
                pex) if [ -n "${FAULT_REF_PEX:-}" ]; then t=$FAULT_REF_PEX; [ -s "$t" ] || return 1
                     else [ -s "$ROOT/build/$CELL/results/pex_short.txt" ] && t="$ROOT/build/$CELL/results/pex_short.txt"; fi ;;
            esac
            [ -n "$t" ] || return 1
            ( cd "$ROOT" && tclsh flow/datasheet.tcl -block "blocks/$CELL" -results "$t" ) > "$f" 2>&1
            # exit 1 is a failing row (expected); 2 is bad input: no usable reference
            [ $? -le 1 ] || { mv "$f" "$f.bad"; return 1; }
            echo "$t" > "$f.from"
        fi
    else
        f="$OUT/clean/datasheet_$src.txt"
        [ -s "$f" ] || return 1
        [ -s "$f.from" ] || echo "$f" > "$f.from"
    fi
    case " $REF_NOTED " in *" $src "*) ;; *)
        REF_NOTED="$REF_NOTED $src"; t=$(cat "$f.from")
        say "    (clean reference, $src: ${t#$ROOT/} of $(date -r "$t" '+%F %T'))" ;;
    esac
    REF_F=$f
}

# ---- the row rule ----
# fields of a datasheet line: prints "limit|worst|margin|status" (empty if the line has no figure)
row_fields() { echo "$1" | sed -nE 's/^[^ ]+ +[^ ]+ +limit +(.*[^ ]) +worst +([^ ]+) +margin +([^ ]*) +(pass|FAIL|info).*$/\1|\2|\3|\4/p'; }
# judge_row ROW SOURCE SHEET [brief]: the verdict of one datasheet row of the faulty copy (SHEET: its
# datasheet.tcl output) under the rule above; prints and records it. Returns 0 CAUGHT, 1 the faulty row passes
# (nothing recorded: the caller decides whether that is an escape), 2 UNATTRIBUTED (judged, recorded),
# 3 no figure on the faulty copy (recorded UNATTRIBUTED; an ERROR only where the row must catch the fault: the
# caller's call, e.g. must_row), 4 cannot be judged: a failing row without a clean figure, or no such row (ERROR).
judge_row() {
    local r=$1 src=$2 sh=$3 bf=${4:-no} chk="row:$1:$2" l f lim w m st cl cf cw cm cst
    l=$(row "$r" "$sh" "$src ")
    if [ -z "$l" ]; then broke "$chk: row $r ($src) not in the faulty copy's datasheet output"; return 4; fi
    f=$(row_fields "$l")
    if [ -z "$f" ]; then
        unattributed "$chk" "$r $src: no figure (${l#* * }): a bench without a figure is a broken check, not a catch" "$bf"
        return 3
    fi
    IFS='|' read -r lim w m st <<<"$f"
    [ "$st" = FAIL ] || return 1
    local fig="$r $src: worst $w, limit $lim, margin $m"
    if ! ref_file "$src"; then
        unattributed "$chk" "$fig FAIL (no clean reference for $src: cannot be judged)" "$bf"
        broke "$chk: fails, but no clean reference for $src to judge it against"; return 4
    fi
    cl=$(row "$r" "$REF_F" "$src ")
    cf=$(row_fields "$cl")
    if [ -z "$cf" ]; then
        unattributed "$chk" "$fig FAIL (clean reference: ${cl:-no $r row}: cannot be judged)" "$bf"
        broke "$chk: fails, but the clean reference has no figure for it (${cl:-no $r row})"; return 4
    fi
    IFS='|' read -r lim cw cm cst <<<"$cf"
    if [ "$cst" != FAIL ]; then caught "$chk" "$fig FAIL (clean: $cw, passes)" "$bf"; return 0; fi
    local why
    why=$(awk -v mf="$m" -v mc="$cm" -v wf="$w" -v wc="$cw" -v lim="$lim" -v x=$FAULT_EXCESS_X -v nr=$FAULT_NOISE_REL 'BEGIN {
        s = (wc < 0 ? -wc : wc); n = split(lim, t, / +/)
        for (i = 1; i <= n; i++) if (t[i] ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { v = t[i] < 0 ? -t[i] : t[i]; if (v > s) s = v }
        ef = -mf; ec = -mc; d = wf - wc; if (d < 0) d = -d
        k = (ec > 0 ? sprintf("%.1fx", ef/ec) : "-")
        if (ef >= x*ec && d > nr*s) { printf "ok excess %s the clean one'"'"'s, moved %g", k, d; exit }
        if (ef < x*ec) printf "excess %s the clean one'"'"'s, under %gx", k, x
        else printf "moved %g, within the noise (%g)", d, nr*s }')
    case $why in
        ok*) caught "$chk" "$fig FAIL (clean: $cw, margin $cm, fails too: ${why#ok })" "$bf"; return 0 ;;
        *) unattributed "$chk" "$fig FAIL (clean: $cw, margin $cm, fails too: $why)" "$bf"; return 2 ;;
    esac
}
# must_row ROW SOURCE SHEET [brief]: a row that must catch F: as judge_row; not caught (a pass, or an
# unattributed failure) counts as an escape, no figure as an ERROR (a broken check); returns judge_row's code
must_row() {
    judge_row "$@"; local rc=$? l c
    case $rc in
        1) l=$(row "$1" "$3" "$2 "); c=""
           ref_file "$2" && c=$(row_fields "$(row "$1" "$REF_F" "$2 ")" | awk -F'|' '{printf " (clean: %s, margin %s)", $2, $3}')
           escape "row:$1:$2" "$1 $2: $(row_fields "$l" | awk -F'|' '{printf "worst %s, limit %s, margin %s, passes", $2, $1, $3}')$c" "${4:-no}" ;;
        2) missed "row:$1:$2" "fails on the clean design too and the fault does not take it clearly further" ;;
        3) broke "row:$1:$2: no figure on the faulty copy: a check that must catch the fault cannot run (bench)" ;;
    esac
    return $rc
}

# show_row ROW SOURCE SHEET: print (not record) a row that passes on the faulty copy, beside the clean figure
show_row() {
    local f c="" lim w m st
    f=$(row_fields "$(row "$1" "$3" "$2 ")"); [ -n "$f" ] || return 0
    IFS='|' read -r lim w m st <<<"$f"
    ref_file "$2" && c=$(row_fields "$(row "$1" "$REF_F" "$2 ")" | awk -F'|' '{printf "; clean: %s, margin %s", $2, $3}')
    say "    pass     $1 $2: worst $w, limit $lim, margin $m$c"
}
# closing summary; exit 2 if a check could not run or be judged, 1 if a fault escaped, else 0
faults_finish() {
    say ""
    say "faults: $(echo $FAULTS | wc -w) run, $escaped escaped check(s), $broken error(s); $(( $(date +%s) - t0 )) s"
    for s in "${summary[@]}"; do say "  $s"; done
    [ $broken -gt 0 ] && exit 2
    [ $escaped -gt 0 ] && exit 1
    say "every planted fault was caught by every check that must catch it"
    exit 0
}
