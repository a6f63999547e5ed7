# Checks shared by every make target: a missing or wrong PDK is a clear error, not a silent empty netlist.
if [ -z "${PDK_ROOT:-}" ]; then echo "ERROR: PDK_ROOT is not set (expected e.g. /opt/pdk)" >&2; exit 2; fi
PDK=${PDK:-sky130A}
if [ ! -f "$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice" ]; then
  echo "ERROR: PDK_ROOT=$PDK_ROOT does not hold $PDK (no libs.tech/combined/sky130.lib.spice)" >&2; exit 2; fi
