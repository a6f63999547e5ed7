# shared by the layout/drc/lvs/pex scripts
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); . "$here/env.sh"
ROOT=$(cd "$here/.." && pwd)
TOP=hawkcmp_comparator
CELLS="wilson_in diff_stage gain_stage bias hawkcmp_comparator"
RC="$PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc"
REP="$ROOT/build/reports"; mkdir -p "$REP"
magic_b() { magic -dnull -noconsole -rcfile "$RC" "$@" </dev/null; }
