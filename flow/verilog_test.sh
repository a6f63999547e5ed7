#!/bin/bash
# usage: verilog_test.sh BLOCKDIR [--clean|--fault]
# Icarus test of a block's behavioural model verilog/<cell>.v with its bench verilog/tests/tb_<cell>.v
# against tests/cases/<cell>/verilog_cases.txt (the figures the model holds come from the SPICE results).
#   --clean  model as is: must PASS
#   --fault  the planted fault the block's bench defines under -DFAULT: must FAIL
#   (none)   both; exits 0 only if clean passes and the fault is caught.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
[ -d "${1:-}/verilog" ] || { echo "usage: verilog_test.sh BLOCKDIR [--clean|--fault]" >&2; exit 2; }
blk=$(cd "$1" && pwd); cell=$(basename "$blk"); shift
cd "$blk"
build=${VERILOG_BUILD:-$root/build/$cell/verilog}
mkdir -p "$build"
command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "ERROR: iverilog/vvp not found" >&2; exit 2; }

# run NAME [extra iverilog args]: 0 = test passed, 1 = test failed, 2 = could not run
run() {
    local name=$1; shift
    local vvpf="$build/tb_$name.vvp" log="$build/tb_$name.log"
    if ! iverilog -g2012 -Wall -I verilog "$@" -o "$vvpf" \
            "verilog/$cell.v" "verilog/tests/tb_$cell.v" >"$log.compile" 2>&1; then
        cat "$log.compile" >&2; echo "ERROR: iverilog failed ($name)" >&2; return 2
    fi
    local rc=0
    vvp -n "$vvpf" +cases="$root/tests/cases/$cell/verilog_cases.txt" >"$log" 2>&1 || rc=$?
    cat "$log"
    # do not trust the exit status alone: also require the closing line
    local summary
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -1)
    if [ -z "$summary" ]; then echo "ERROR: no summary line ($name), vvp rc=$rc" >&2; return 2; fi
    if [ $rc -eq 0 ] && [[ $summary =~ ^[1-9][0-9]*\ passed,\ 0\ failed$ ]] && ! grep -q '^FAIL' "$log"; then
        return 0
    fi
    if [ $rc -ne 0 ] && grep -q '^FAIL' "$log"; then return 1; fi
    echo "ERROR: inconsistent result ($name): vvp rc=$rc, '$summary'" >&2; return 2
}

clean() {
    echo "== clean model (expect PASS)"
    run clean; local r=$?
    case $r in 0) echo "clean: PASS";; 1) echo "clean: FAIL";; *) echo "clean: ERROR";; esac
    return $r
}
fault() {
    echo "== planted fault: the bench's -DFAULT variant of the model (expect FAIL)"
    run fault -DFAULT; local r=$?
    case $r in 1) echo "fault: FAIL as expected (fault detected)"; return 0;;
               0) echo "fault: PASS -- planted fault NOT detected"; return 1;;
               *) echo "fault: ERROR"; return 2;; esac
}

case ${1:-} in
    --clean) clean; exit $? ;;
    --fault) fault; exit $? ;;
    "") clean; c=$?; fault; f=$?
        echo "== summary: clean $([ $c -eq 0 ] && echo PASS || echo FAIL), fault $([ $f -eq 0 ] && echo detected || echo NOT detected)"
        [ $c -eq 0 ] && [ $f -eq 0 ] && exit 0; exit 1 ;;
    *) echo "usage: $0 BLOCKDIR [--clean|--fault]" >&2; exit 2 ;;
esac
