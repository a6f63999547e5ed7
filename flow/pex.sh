#!/bin/bash
# make pex: parasitic extraction to build/<cell>/netlist/pex/<cell>.spice (.subckt with the
# schematic's ports in the schematic's order, usable in place of the schematic netlist).
# PEX_MODE=rcc (default): R from Magic extresist, C from the C-only extraction of the same
#   flattened layout (scripts/pex_merge.tcl): extresist keeps each net's lumped C and adds its
#   distributed C as well (d1 27.6 fF against 16.1 C-only), so its C elements are all replaced.
# PEX_MODE=rc: Magic's R+C as written (C double-counted on resistive nets; for comparison).
# PEX_MODE=c: C only.
set -euo pipefail
. "$(dirname "$0")/layout_common.sh"
MODE=${PEX_MODE:-rcc}
case $MODE in rcc|rc|c) ;; *) echo "ERROR: PEX_MODE must be rcc, rc or c" >&2; exit 1;; esac
B="$BUILD/pex"; rm -rf "$B"; mkdir -p "$B" "$BUILD/netlist/pex"
OUT="$BUILD/netlist/pex/$TOP.spice"; rm -f "$OUT"
HKB="$B" HKMAG="$MAG" HKTOP=$TOP HKMODE=$MODE HKOUT="$B/$TOP.raw.spice" HKOUTC="$B/$TOP.c.spice" \
  magic_b "$here/pex_extract.tcl" >"$REP/pex.log" 2>&1 || true
[ -s "$B/$TOP.raw.spice" ] || { tail "$REP/pex.log" >&2; echo "ERROR: no PEX netlist" >&2; exit 1; }
if [ "$MODE" = rcc ]; then
  [ -s "$B/$TOP.c.spice" ] || { tail "$REP/pex.log" >&2; echo "ERROR: no C-only PEX netlist" >&2; exit 1; }
  mv "$B/$TOP.raw.spice" "$B/$TOP.rc.spice"
  tclsh "$here/pex_merge.tcl" "$B/$TOP.rc.spice" "$B/$TOP.c.spice" "$B/$TOP.raw.spice" | tee "$REP/pex_merge.txt"
fi
# the R+C flow extracts a flattened copy (hk_pex_flat): give the subcircuit the block's name
sed -e "s/^\.subckt hk_pex_flat /.subckt $TOP /I" -e "s/^\.ends hk_pex_flat/.ends $TOP/I" \
  "$B/$TOP.raw.spice" > "$OUT"
# PEX_RMIN (ohms, block Makefile): resistors below it shorted (flow/pex_rmerge.tcl says why and what it costs)
RMIN=${PEX_RMIN:-0}
if [ "$RMIN" != 0 ]; then
  mv "$OUT" "$B/$TOP.full.spice"; tclsh "$here/pex_rmerge.tcl" "$B/$TOP.full.spice" "$OUT" "$RMIN" | tee "$REP/pex_rmerge.txt"
fi
hdr=$(grep -i "^\.subckt $TOP" "$OUT" | head -1 | tr -s ' ')
[ "$hdr" = ".subckt $TOP $(ports)" ] || { echo "ERROR: PEX header is '$hdr'" >&2; exit 1; }
nc=$(grep -ciE "^C" "$OUT" || true); nm=$(grep -ciE "^X.*(nfet|pfet)_01v8 " "$OUT" || true)
nr=$(grep -ciE "^X.*res_xhigh" "$OUT" || true); npr=$(grep -ciE "^R" "$OUT" || true)
nets=$(sed -n 's/^Nets extracted: //p' "$REP/pex.log" | tail -1)
{ echo "build/$TOP/netlist/pex/$TOP.spice: $hdr"
  echo "  mode: $MODE"
  echo "  devices: $nm MOS fingers (incl. dummies), $nr resistor segments"
  echo "  parasitics: $nc capacitors (cthresh 0), $npr resistors (rthresh 0)"
  if [ "$MODE" = rcc ]; then
    echo "  R: flattened layout, extract do resistance, extresist all (tolerance 10): nets with R networks: $nets"
    echo "  C: C-only extraction of the same flattened layout ($(cat "$REP/pex_merge.txt"))"
  elif [ "$MODE" = rc ]; then
    echo "  R: flattened layout, extract do resistance, extresist all (tolerance 10): nets with R networks: $nets"
  else echo "  R extraction not done (C-only, PEX_MODE=c)"; fi
  [ "$RMIN" != 0 ] && echo "  $(cat "$REP/pex_rmerge.txt")"; } > "$REP/pex.txt"
cat "$REP/pex.txt"
# per-net wiring C of the speed-critical nets (docs/physical.md)
if [ -n "${HK_PEX_NETS:-}" ]; then tclsh "$here/pex_netcap.tcl" "$OUT" "$HK_PEX_NETS" > "$REP/pex_netcap.txt"; cat "$REP/pex_netcap.txt"; fi
