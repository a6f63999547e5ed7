# Wrong variant: the top side of XCH's p-tap guard ring removed (the ring open above the capacitor). Must fail.
import sys, re
p = sys.argv[1] + "/hawkcmp_sh.mag"; t = open(p).read()
cap = [list(map(int, l.split()[1:5])) for l in re.search(r"<< mimcap >>\n((?:rect.*\n)*)", t).group(1).splitlines()]
ytop = max(r[3] for r in cap)
n = 0
for layer in ("psubdiff", "psubdiffcont"):
    m = re.search(r"<< %s >>\n((?:rect.*\n)*)" % layer, t)
    if not m: continue
    keep = [l for l in m.group(1).splitlines() if int(l.split()[2]) < ytop]   # drop tap above the capm's top
    n += len(m.group(1).splitlines()) - len(keep)
    t = t[:m.start(1)] + "".join(l + "\n" for l in keep) + t[m.end(1):]
if n == 0: raise SystemExit("xch_ring_open: nothing removed")
open(p, "w").write(t)
