# Wrong variant: the p-tap guard ring around the hold capacitor XCH removed from the top cell. Must fail.
import sys, re
p = sys.argv[1] + "/hawkcmp_sh.mag"; t = open(p).read()
t, n = re.subn(r"<< psubdiff(cont)? >>\n(rect.*\n)*", "", t)
if n == 0: raise SystemExit("xch_ring_removed: no p-tap in hawkcmp_sh.mag")
open(p, "w").write(t)
