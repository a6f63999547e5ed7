# Wrong variant: the bias cell's MB1 swapped with the first MB2 unit (MB1 no longer inside MB2's units). Must fail.
import sys, re
p = sys.argv[1] + "/bias.mag"; t = open(p).read()
pat = r"use \S+\s+(XMB1_1|XMB2_1)\n(?:timestamp.*\n)?transform 1 0 (-?\d+) 0 1 (-?\d+)"
blocks = dict((m.group(1), m.group(2)) for m in re.finditer(pat, t))
if set(blocks) != {"XMB1_1", "XMB2_1"}: raise SystemExit("bias_mb1_at_end: instances not found")
swap = {"XMB1_1": blocks["XMB2_1"], "XMB2_1": blocks["XMB1_1"]}
t = re.sub(pat, lambda m: m.group(0).replace("transform 1 0 %s " % m.group(2), "transform 1 0 %s " % swap[m.group(1)]), t)
open(p, "w").write(t)
