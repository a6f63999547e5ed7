# Plants: side 1 (xw1) Wilson device $1 at 1/4 width in a copy of wilson_in (wilson_in_f), in schematic AND layout;
# further arguments are devices scaled with it (M1's row dummies MD1/MD2, so the row keeps one finger width).
# Run by the block's tests/faults.sh with cwd = the scratch copy's block folder, before any netlist/layout step.
# Fails loudly if a pattern is gone.
set -euo pipefail
cp xschem/wilson_in.sch xschem/wilson_in_f.sch
cp xschem/wilson_in.sym xschem/wilson_in_f.sym
python3 - "$@" <<'PY'
import re, sys
def edit(path, pairs):
    t = open(path).read()
    for pat, rep in pairs:
        t2, n = re.subn(pat, rep, t)
        if n != 1: raise SystemExit("misize recipe: pattern %r matched %d times in %s" % (pat, n, path))
        t = t2
    open(path, "w").write(t)
def quarter(name):  # W of device NAME divided by 4
    return (r"(\{name=%s\n(?:[^\n]*\n)*?W=)([0-9.]+)\n" % name,
            lambda m: "%s%g\n" % (m.group(1), float(m.group(2)) / 4))
edit("xschem/wilson_in_f.sch", [quarter(d) for d in sys.argv[1:]])
edit("xschem/hawkcmp_comparator.sch", [(r"C \{wilson_in\.sym\}( [^\n]*\{name=xw1\})", r"C {wilson_in_f.sym}\1")])
# layout: the copy's generators get a second Wilson cell built from the faulty netlist
s = open("mag/wilson_in.tcl").read()
s, n1 = re.subn(r"set CELL wilson_in\n", "set CELL wilson_in_f\n", s)
s, n2 = re.subn(r'puts "wilson_in:', 'puts "wilson_in_f:', s)
if (n1, n2) != (1, 1): raise SystemExit("misize recipe: mag/wilson_in.tcl changed shape (%d,%d)" % (n1, n2))
open("mag/wilson_in_f.tcl", "w").write(s)
edit("mag/hawkcmp_comparator.tcl", [(r"foreach c \{wilson_in ", "foreach c {wilson_in wilson_in_f "),
                                    (r'\$c eq "wilson_in"\}', '[string match wilson_in* $c]}')])
edit("Makefile", [(r"LAYOUT_CELLS := wilson_in ", "LAYOUT_CELLS := wilson_in wilson_in_f ")])
PY
