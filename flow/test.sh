#!/bin/bash
# The project's test command (README, .ci/run), for every block (or those given as arguments):
# netlists, the reduced models against the kit's, benches at the short PVT set on the schematic,
# the datasheet checker against its cases, bad input, CACE's cross-check, layout, DRC, LVS, layout
# check, extraction and every row with a pass mark re-run on it, LEF, the block's own steps and its
# planted faults; the brief's figures against spec/brief.tsv and its just-past cases; the release gate's cases;
# every generated document it regenerates against the committed one (flow/docs_fresh.tcl).
# A datasheet row that misses its limit fails the run unless the committed docs/not_yet_met.md already lists it
# (so a regression fails). Then each block's rows as a table, the not-yet-met list of this run in full (with
# the listed rows this run meets), and the closing "N passed, N failed". Exits non-zero on any failure.
set -u
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=${PDK:-sky130A}
JOBS=${JOBS:-$(nproc)}
blocks=${*:-$(for m in blocks/*/Makefile; do basename "$(dirname "$m")"; done)}
pass=0; fail=0; failed=()
T=build/test; mkdir -p $T; : > $T/times.txt
# name, command...: runs it, logs it, keeps its CPU time (user+sys) for docs/flow_cost.md
t() {
  local name=$1; shift
  echo "=== $name"
  local s=$(date +%s)
  if /usr/bin/time -a -o $T/times.txt -f "$name %U %S" "$@" > "$T/$name.log" 2>&1; then
    pass=$((pass+1)); echo "    pass ($(( $(date +%s) - s )) s)"
  else fail=$((fail+1)); failed+=("$name"); echo "    FAIL (build/test/$name.log)"; tail -15 "$T/$name.log" | sed 's/^/    | /'; fi
}
# name, code, pattern, command...: the command must fail with that exit code and message
tfail() {
  local name=$1 code=$2 pat=$3; shift 3
  echo "=== $name"
  "$@" > "$T/$name.log" 2>&1; local rc=$?
  if [ $rc -eq $code ] && grep -qE "$pat" "$T/$name.log"; then pass=$((pass+1)); echo "    pass (exit $rc and message as expected)";
  else fail=$((fail+1)); failed+=("$name"); echo "    FAIL: expected exit $code and '$pat', got $rc"; fi
}
first=$(echo $blocks | cut -d' ' -f1)

t setup flow/setup.sh
# bad input is a clear error
tfail bad_corner 2 "unknown corner 'xx'" tclsh flow/run_benches.tcl -block blocks/$first -corners "tt xx"
tfail bad_block 2 "no -block given" tclsh flow/run_benches.tcl -set short
tfail pdk_unset 2 "PDK_ROOT is not set" env -u PDK_ROOT flow/netlist.sh blocks/$first $T/nl
tfail pdk_wrong 2 "does not hold" env PDK_ROOT=/nonexistent flow/netlist.sh blocks/$first $T/nl
tfail make_bad_block 2 "unknown block 'nosuch'" make -s signoff BLOCK=nosuch
# the brief's table, corners, Monte Carlo and bench conditions against every datasheet and the flow's PVT sets
t spec_check tclsh flow/spec_check.tcl
t spec_cases tests/spec_cases.sh
# the release gate: an open row, an out-of-reach row with two attempts, an item not built each refuse; an
# out-of-reach row with its analysis and three attempts does not; the real list refuses while it holds an open row
RC=tests/cases/release
tfail release_open_row 1 "caseblk tpd .*: open" tclsh flow/release.tcl -list $RC/open_row.md -version 0.0 -dry-run 1 -blocks $RC/blocks
tfail release_two_attempts 1 "records 2 measured attempt" tclsh flow/release.tcl -list $RC/out_of_reach_two_attempts.md -version 0.0 -dry-run 1 -blocks $RC/blocks
tfail release_not_built 1 "not built" tclsh flow/release.tcl -list $RC/not_built.md -version 0.0 -dry-run 1 -blocks $RC/blocks
tfail release_lacking 1 "Blocks whose results this list lacks: caseblk" tclsh flow/release.tcl -list $RC/lacking.md -version 0.0 -dry-run 1 -blocks $RC/blocks
# a block whose rows file is missing is listed as lacking, never dropped
t nym_lacking sh -c "tclsh flow/not_yet_met.tcl -out $T/nym_lacking.md -rows $T/nosuch/caseblk_rows.tsv -faults $T/nosuch/caseblk_faults.tsv && \
    grep -q '^| caseblk | datasheet rows | no ' $T/nym_lacking.md && grep -q '^| caseblk | planted-fault outcomes | no ' $T/nym_lacking.md"
t release_three_attempts tclsh flow/release.tcl -list $RC/out_of_reach_three_attempts.md -version 0.0 -dry-run 1 -blocks $RC/blocks
if grep -q "| open |" docs/not_yet_met.md; then
  tfail release_refuses_open 1 "release refused" tclsh flow/release.tcl -list docs/not_yet_met.md -version 0.0 -dry-run 1
fi
LISTED="-listed docs/not_yet_met.md"
# the per-net wiring C of the physical note: a net named like an R-network sub-node (xg.n1) keeps its own name,
# and a net the extracted netlist does not hold fails instead of reading n/a
PC=tests/cases/pex_netcap
t pex_netcap_case sh -c "tclsh flow/pex_netcap.tcl $PC/netcap.spice 'n1 {xg.n1 xg/n1} n2 xg.n2 tail {xd.tail xd/tail}' | diff - $PC/expected.txt"
tfail pex_netcap_missing_net 1 "net n3 .* not found" tclsh flow/pex_netcap.tcl $PC/netcap.spice "n3 {xg.n3 xg/n3}"

for b in $blocks; do
  M="make -s -C blocks/$b"; R="tclsh flow/run_benches.tcl -block blocks/$b -jobs $JOBS"; BD=build/$b
  echo "##### block $b"
  # the committed generated documents CI regenerates, kept before any step rewrites them (compared at the end)
  SNAP=$T/committed/$b; DOCS=$($M -s print-ci-docs); rm -rf $SNAP
  t ${b}.docs_snapshot tclsh flow/docs_fresh.tcl snapshot $SNAP $DOCS
  # a BLOCK given to the top make (make signoff BLOCK=<other>) does not rename this block in its own flow
  t ${b}.block_name sh -c "$M -s BLOCK=otherblock print-ci-docs | grep -q 'blocks/$b/docs/physical.md'"
  t ${b}.netlist $M netlist netlist-lvs
  t ${b}.sim_schematic $R -set short -source schematic
  # the reduced model library gives the kit's figures (same rows at tt through both)
  t ${b}.models_match sh -c "$R -set short -source schematic -corners tt -params 'idd rin' -models kit -tag kit && \
      tclsh flow/compare_results.tcl $BD/results/schematic_short.txt $BD/results/schematic_short_kit.txt 1e-3"
  t ${b}.datasheet_schematic tclsh flow/datasheet.tcl -block blocks/$b $LISTED -results $BD/results/schematic_short.txt
  # the checker against its cases: each case's first line says the exit code and message it expects, an
  # optional second line '# args: ...' the checker's extra options (e.g. -listed with a case list)
  for c in tests/cases/$b/checker/*.txt; do
    [ -f "$c" ] || continue
    read -r code pat < <(sed -n '1s/^# expect: exit \([0-9]*\) "\(.*\)".*/\1 \2/p' "$c")
    args=$(sed -n '2s/^# args: //p' "$c")
    tfail ${b}.checker_$(basename "$c" .txt) "$code" "$pat" tclsh flow/datasheet.tcl -block blocks/$b $args -results "$c"
  done
  # a block that keeps an earlier design's rows: the datasheet sets them beside this run's, and a missing file is an error
  if [ -f blocks/$b/docs/${b}_baseline.tsv ]; then
    tfail ${b}.datasheet_baseline 0 "^Against the earlier design" sh -c "tclsh flow/datasheet.tcl -block blocks/$b $LISTED -results $BD/results/schematic_short.txt -baseline blocks/$b/docs/${b}_baseline.tsv -out $T/${b}_baseline.md > /dev/null && grep -A3 '^Against' $T/${b}_baseline.md"
    tfail ${b}.datasheet_baseline_missing 2 "baseline rows .* not found" tclsh flow/datasheet.tcl -block blocks/$b -results $BD/results/schematic_short.txt -baseline $T/nosuch_baseline.tsv
  fi
  [ -f tests/cases/$b/datasheet_no_limit.yaml ] && tfail ${b}.datasheet_no_limit 2 "has no minimum or maximum limit" \
      tclsh flow/datasheet.tcl -datasheet tests/cases/$b/datasheet_no_limit.yaml -results $BD/results/schematic_short.txt
  t ${b}.cace_crosscheck $M cace
  t ${b}.layout $M layout
  t ${b}.drc $M -o layout drc
  t ${b}.lvs $M -o layout lvs
  t ${b}.layout_check $M -o layout layout-check
  t ${b}.pex $M -o layout pex
  t ${b}.sim_pex $R -set short -source pex -params limits -mcdraws $($M -s print-ci-mc-draws)
  t ${b}.lef $M -o layout lef
  t ${b}.physical $M physical
  t ${b}.datasheet tclsh flow/datasheet.tcl -block blocks/$b $LISTED -results "$BD/results/schematic_short.txt $BD/results/pex_short.txt" \
      -area $BD/reports/area.txt -reports $BD/reports -plots blocks/$b/docs/plots -out $T/${b}_datasheet.md -summary $T/${b}_rows.tsv
  # the block's own steps that need no full-set results, then its planted faults
  for s in $($M -s print-test-steps); do t ${b}.$s $M $s; done
  t ${b}.faults $M faults BASELINE=no
  # every document regenerated above equals the committed one; a committed one a digit off must fail
  t ${b}.docs_fresh tclsh flow/docs_fresh.tcl compare $SNAP $DOCS
  tfail ${b}.docs_stale_case 1 "differs from the committed one" tclsh tests/stale_doc.tcl $SNAP $DOCS
  # a block whose committed rows come from the results CI runs (hawkcmp_sh: short set, 5 extracted Monte Carlo
  # draws) must get its committed rows, datasheet and fault outcomes back; one signed off at the full set is not
  # compared (the first line of each rows file says which results are behind it)
  t ${b}.rows_fresh tclsh flow/docs_fresh.tcl same-results blocks/$b/docs/${b}_rows.tsv $T/${b}_rows.tsv \
      blocks/$b/docs/${b}_datasheet.md $T/${b}_datasheet.md blocks/$b/docs/${b}_faults.tsv $BD/faults/summary.tsv
  # its just-past case, where it compares: the committed rows with one figure a digit off
  if [ -f $T/${b}_rows.tsv ] && [ "$(head -1 blocks/$b/docs/${b}_rows.tsv)" = "$(head -1 $T/${b}_rows.tsv)" ]; then
    tclsh tests/one_digit.tcl blocks/$b/docs/${b}_rows.tsv $T/${b}_rows_stale.tsv
    tfail ${b}.rows_stale_case 1 "differs from this run" tclsh flow/docs_fresh.tcl same-results $T/${b}_rows_stale.tsv $T/${b}_rows.tsv
  fi
done

echo
echo "##### datasheet rows (short PVT set; schematic and extracted)"
for b in $blocks; do
  [ -f $T/${b}_rows.tsv ] || continue
  printf '%-22s %-20s %-10s %-16s %-12s %-12s %-10s %s\n' block row source limit best worst margin status
  awk -F'\t' '!/^#/ {printf "%-22s %-20s %-10s %-16s %-12s %-12s %-10s %s\n", $1, $2, $4, $5, $7, $8, $9, $10}' $T/${b}_rows.tsv
done
echo
# the list of this run, printed in full, and the committed list's rows that this run meets
if tclsh flow/not_yet_met.tcl -out $T/not_yet_met.md -title "results of this run (short PVT set)" -committed docs/not_yet_met.md \
  -rows "$(for b in $blocks; do echo $T/${b}_rows.tsv; done)" -faults "$(for b in $blocks; do echo build/$b/faults/summary.tsv; done)" > $T/not_yet_met.log 2>&1; then
  cat $T/not_yet_met.md; echo; cat $T/not_yet_met.log; pass=$((pass+1))
else cat $T/not_yet_met.log; echo "(not-yet-met list could not be built)"; fail=$((fail+1)); failed+=(not_yet_met); fi
echo
awk '{u+=$2; s+=$3} END {printf "CPU time of the steps: %.1f min (user+sys)\n", (u+s)/60}' $T/times.txt
[ $fail -gt 0 ] && echo "failed: ${failed[*]}"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
