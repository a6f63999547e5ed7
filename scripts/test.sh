#!/bin/bash
# The project's test command (README, .ci/run): netlist, benches at the short PVT set on the schematic,
# layout + DRC + LVS + layout check + extraction, benches on the extracted netlist, checker self-tests,
# bad-input tests, Verilog model test. Prints "N passed, N failed"; exits non-zero on any failure.
set -u
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=${PDK:-sky130A}
JOBS=${JOBS:-$(nproc)}
pass=0; fail=0; failed=()
mkdir -p build/test
t() { # name, command...
  local name=$1; shift
  echo "=== $name"
  if "$@" > "build/test/$name.log" 2>&1; then pass=$((pass+1)); echo "    pass"; else fail=$((fail+1)); failed+=("$name"); echo "    FAIL (build/test/$name.log)"; tail -15 "build/test/$name.log" | sed 's/^/    | /'; fi
}
# expect a command to fail with a given exit code and message
tfail() { # name, code, pattern, command...
  local name=$1 code=$2 pat=$3; shift 3
  echo "=== $name"
  "$@" > "build/test/$name.log" 2>&1; local rc=$?
  if [ $rc -eq $code ] && grep -q "$pat" "build/test/$name.log"; then pass=$((pass+1)); echo "    pass (rejected, exit $rc)";
  else fail=$((fail+1)); failed+=("$name"); echo "    FAIL: expected exit $code and '$pat', got $rc"; fi
}
MAIN="trip_error tpd tpd_corners rin rin_low idd idd_balanced voh vol line_step offset"

t netlist make -s netlist netlist-lvs
t sim_schematic tclsh scripts/run_benches.tcl -set short -source schematic -jobs "$JOBS"
t datasheet_schematic tclsh scripts/datasheet.tcl -results build/results/schematic_short.txt
# the checker itself: a passing set passes, failing / incomplete sets fail, bad input is rejected
t checker_pass_case tclsh scripts/datasheet.tcl -results tests/cases/results_pass.txt
tfail checker_delay_case 1 "tpd .*FAIL" tclsh scripts/datasheet.tcl -results tests/cases/results_delay_fail.txt
tfail checker_offset_case 1 "offset .*FAIL" tclsh scripts/datasheet.tcl -results tests/cases/results_offset_fail.txt
tfail checker_missing_case 1 "produced no figure" tclsh scripts/datasheet.tcl -results tests/cases/results_missing_figure.txt
tfail checker_malformed_case 2 "malformed results line" tclsh scripts/datasheet.tcl -results tests/cases/results_malformed.txt
tfail datasheet_no_limit 2 "has no minimum or maximum limit" tclsh scripts/datasheet.tcl -datasheet tests/cases/datasheet_no_limit.yaml -results tests/cases/results_pass.txt
tfail bad_corner 2 "unknown corner 'xx'" tclsh scripts/run_benches.tcl -corners "tt xx"
tfail pdk_unset 2 "PDK_ROOT is not set" env -u PDK_ROOT scripts/netlist.sh hawkcmp_comparator build/test/nl
tfail pdk_wrong 2 "does not hold" env PDK_ROOT=/nonexistent scripts/netlist.sh hawkcmp_comparator build/test/nl
# layout and its checks
t setup make -s setup
t cace_crosscheck make -s cace
t layout make -s layout
t drc make -s drc
t lvs make -s lvs
t layout_check make -s layout-check
t pex make -s pex
t sim_pex tclsh scripts/run_benches.tcl -set short -source pex -params "$MAIN" -jobs "$JOBS"
t lef make -s lef
t datasheet_both tclsh scripts/datasheet.tcl -results "build/results/schematic_short.txt build/results/pex_short.txt" -area build/reports/area.txt -reports build/reports -out build/test/datasheet.md
t plots build/venv/bin/python scripts/plots.py build/sim/schematic_short build/results/schematic_short.txt build/test/plots
t verilog_model scripts/verilog_test.sh
t planted_faults make -s faults
echo
[ $fail -gt 0 ] && echo "failed: ${failed[*]}"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
