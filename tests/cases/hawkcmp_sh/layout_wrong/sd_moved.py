# Wrong variant: the dummy switch SD moved 10 um left, away from S1 and off the held node g. Must fail.
import sys, re
p = sys.argv[1] + "/sh_boot.mag"; t = open(p).read()
pat = r"(use \S+\s+XSD_\d+\n(?:timestamp.*\n)?transform -?\d+ -?\d+ )(-?\d+)"
t, n = re.subn(pat, lambda m: m.group(1) + str(int(m.group(2)) - 2000), t)  # 0.005 um units
if n == 0: raise SystemExit("sd_moved: no XSD_* instance in sh_boot.mag")
open(p, "w").write(t)
