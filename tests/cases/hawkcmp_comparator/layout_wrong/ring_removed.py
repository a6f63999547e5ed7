# Wrong variant: p-tap removed from wilson_in (the guard ring around M1/M2/M4 and the island's own). Must fail.
import sys, re
p = sys.argv[1] + "/wilson_in.mag"; t = open(p).read()
open(p, "w").write(re.sub(r"<< psubdiff(cont)? >>\n(rect.*\n)*", "", t))
