# Wrong variant: the deep n-well under Wilson M3 removed (M3's body back on the substrate). Must fail.
import sys, re
p = sys.argv[1] + "/wilson_in.mag"; t = open(p).read()
open(p, "w").write(re.sub(r"<< dnwell >>\n(rect.*\n)*", "", t))
