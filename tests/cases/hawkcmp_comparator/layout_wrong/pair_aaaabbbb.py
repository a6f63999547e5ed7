# Wrong variant: diff pair reordered AAAABBBB (swap the positions of interleaved instances). Must fail.
import sys, re
p = sys.argv[1] + "/diff_stage.mag"; t = open(p).read()
pat = r"use \S+\s+(XMN[12]_\d+)\n(?:timestamp.*\n)?transform 1 0 (-?\d+) 0 1 (-?\d+)"
blocks = re.findall(pat, t)
xs = sorted(int(b[1]) for b in blocks)
names = sorted(b[0] for b in blocks if b[0].startswith("XMN1")) + sorted(b[0] for b in blocks if b[0].startswith("XMN2"))
pos = dict(zip(names, xs))
t = re.sub(pat, lambda m: m.group(0).replace("transform 1 0 %s " % m.group(2), "transform 1 0 %d " % pos[m.group(1)]), t)
open(p, "w").write(t)
