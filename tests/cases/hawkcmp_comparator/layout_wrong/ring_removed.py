# Wrong variant: p-tap guard ring removed from wilson_in. Must fail.
import sys, re
p = sys.argv[1] + "/wilson_in.mag"; t = open(p).read()
open(p, "w").write(re.sub(r"<< psubdiff(cont)? >>\n(rect.*\n)*", "", t))
