# Wrong variant: the real dummy transistors removed from wilson_in and diff_stage. Must fail.
import sys, re
for c in ("wilson_in", "diff_stage"):
    p = "%s/%s.mag" % (sys.argv[1], c); t = open(p).read()
    open(p, "w").write(re.sub(r"use \S+\s+(r\dD\d+|XMD_\w+)\n(?:(?:timestamp|transform|box).*\n)*", "", t))
