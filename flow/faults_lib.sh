# Helpers shared by the blocks' fault suites (blocks/<cell>/tests/faults.sh), sourced after the suite has set
# ROOT, CELL, OUT, SUM, JOBS, RC and the counters escaped, broken and the array summary. A suite plants a fault
# F in a copy R of the tracked sources (copy), runs the project's own targets there (mk, bench, sheet) and
# reports each check with caught / escape / broke, which also write SUM (fault, check, outcome, figure, brief).
say() { echo "$*"; }
record() { printf '%s\t%s\t%s\t%s\t%s\n' "$F" "${1%%:*}" "$2" "${1#*: }" "$3" >> "$SUM"; }
caught() { say "    CAUGHT   $1"; record "$1" CAUGHT no; }
escape() { say "    ESCAPED  $1"; escaped=$((escaped+1)); summary+=("$F: ESCAPED $1"); record "$1" ESCAPED no; }
broke() { say "    ERROR    $1"; broken=$((broken+1)); summary+=("$F: ERROR $1"); }

copy() { # fresh scratch copy of the tracked sources (working tree)
    R="$OUT/$1"; rm -rf "$R"; mkdir -p "$R"
    ( cd "$ROOT" && git ls-files -z --cached --others --exclude-standard | tar --null --ignore-failed-read -T - -cf - 2>/dev/null ) | tar -xf - -C "$R"
    D="$R/blocks/$CELL"; B="$R/build/$CELL"; mkdir -p "$R/build"
    # the venv and the reduced models are shared with the real tree (read only here)
    [ -d "$ROOT/build/models" ] && ln -s "$ROOT/build/models" "$R/build/models"
    [ -f "$D/Makefile" ] || { broke "could not copy sources to $R"; return 1; }
}
mk() { make -s -C "$D" "$@" >>"$R/faults.log" 2>&1; }
bench() { ( cd "$R" && tclsh flow/run_benches.tcl -block "$D" -jobs "$JOBS" "$@" ) >>"$R/faults.log" 2>&1; }
sheet() { ( cd "$R" && tclsh flow/datasheet.tcl -block "$D" -results "$1" ) > "$2" 2>&1; }
magic_recipe() { # apply a Magic Tcl recipe to the copy's generated layout
    local log="$R/recipe.log"
    ( cd "$D/mag" && HK_NETLIST="$B/netlist/lvs/$CELL.spice" magic -dnull -noconsole -rcfile "$RC" "$1" </dev/null ) >"$log" 2>&1
    if grep -q "HK_ERROR" "$log" || ! grep -q "^HK_FAULT" "$log"; then tail -5 "$log"; broke "recipe $(basename "$1") did not apply"; return 1; fi
    grep "^HK_FAULT" "$log" | sed 's/^/    /'
}
row() { # datasheet line of a row from a datasheet.tcl output file
    grep -E "^$1 " "$2" | head -1 | tr -s ' '
}
# closing summary; exit 2 if a check could not run, 1 if a fault escaped, else 0
faults_finish() {
    say ""
    say "faults: $(echo $FAULTS | wc -w) run, $escaped escaped check(s), $broken error(s); $(( $(date +%s) - t0 )) s"
    for s in "${summary[@]}"; do say "  $s"; done
    [ $broken -gt 0 ] && exit 2
    [ $escaped -gt 0 ] && exit 1
    say "every planted fault was caught by every check that must catch it"
    exit 0
}
