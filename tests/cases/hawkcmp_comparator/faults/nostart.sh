# Plants: the bias cell's start-up injector MS3 removed (schematic), a bias that can stay off after power-up.
# Its pins' labels stay, on no device. Run by the block's tests/faults.sh with cwd = the scratch copy's block folder,
# before any netlist step. Fails loudly if the pattern is gone.
set -euo pipefail
python3 - <<'PY'
import re
p = "xschem/bias.sch"
t = open(p).read()
# the component block: from its "C {...} x y r f {name=MS3" line to the closing "}" of its attributes
t2, n = re.subn(r"^C \{sky130_fd_pr/nfet_01v8\.sym\} [^\n]*\{name=MS3\n(?:[^\n]*\n)*?[^\n]*\}\n", "", t, flags=re.M)
if n != 1: raise SystemExit("nostart recipe: MS3's component block matched %d times in %s" % (n, p))
open(p, "w").write(t2)
PY
