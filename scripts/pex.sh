#!/bin/bash
# make pex: C-only extraction to netlist/pex/hawkcmp_comparator.spice (.subckt with ports
# vdd vss i1 i2 out, usable in place of the schematic netlist). No R extraction yet.
set -euo pipefail
. "$(dirname "$0")/layout_common.sh"
B="$ROOT/build/pex"; mkdir -p "$B" "$ROOT/netlist/pex"
OUT="$ROOT/netlist/pex/$TOP.spice"; rm -f "$OUT"
HKB="$B" HKMAG="$ROOT/mag" HKTOP=$TOP HKOUT="$OUT" magic_b "$ROOT/scripts/pex_extract.tcl" >"$REP/pex.log" 2>&1 || true
[ -s "$OUT" ] || { tail "$REP/pex.log" >&2; echo "ERROR: no PEX netlist" >&2; exit 1; }
hdr=$(grep -i "^\.subckt $TOP" "$OUT" | head -1 | tr -s ' ')
[ "$hdr" = ".subckt $TOP vdd vss i1 i2 out" ] || { echo "ERROR: PEX header is '$hdr'" >&2; exit 1; }
nc=$(grep -ciE "^C" "$OUT" || true); nm=$(grep -ciE "^X.*(nfet|pfet)_01v8 " "$OUT" || true)
nr=$(grep -ciE "^X.*res_xhigh" "$OUT" || true)
{ echo "netlist/pex/$TOP.spice: $hdr"
  echo "  devices: $nm MOS fingers, $nr resistor segments; parasitic capacitors: $nc (C only, cthresh 0)"
  echo "  R extraction not done (C-only)"; } > "$REP/pex.txt"
cat "$REP/pex.txt"
"$ROOT/scripts/layout_summary.sh"
