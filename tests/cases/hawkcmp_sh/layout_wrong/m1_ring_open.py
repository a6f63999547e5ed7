# Wrong variant: the left side of M1's n-tap guard ring (sh_mem) removed, the ring open there. Must fail.
import sys, re
p = sys.argv[1] + "/sh_mem.mag"; t = open(p).read()
def sect(layer):
    m = re.search(r"<< %s >>\n((?:rect.*\n)*)" % layer, t)
    return m
rs = [list(map(int, l.split()[1:5])) for l in sect("nsubdiff").group(1).splitlines()]
xmin = min(r[0] for r in rs)
def strip(layer):
    global t
    m = sect(layer)
    if not m: return 0
    keep = [l for l in m.group(1).splitlines() if int(l.split()[3]) > xmin + 130]   # x2 beyond the ring's left side (0.6 um wide)
    n = len(m.group(1).splitlines()) - len(keep)
    t = t[:m.start(1)] + "".join(l + "\n" for l in keep) + t[m.end(1):]
    return n
n = strip("nsubdiff") + strip("nsubdiffcont")
if n == 0: raise SystemExit("m1_ring_open: nothing removed")
open(p, "w").write(t)
