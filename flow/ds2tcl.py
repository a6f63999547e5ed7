#!/usr/bin/env python3
"""Print a CACE YAML datasheet as a Tcl dict (tclsh has no YAML reader here)."""
import sys, yaml
def tcl(v):
    if isinstance(v, dict):
        return '{' + ' '.join('%s %s' % (tcl(str(k)), tcl(x)) for k, x in v.items()) + '}'
    if isinstance(v, list):
        return '{' + ' '.join(tcl(x) for x in v) + '}'
    if v is None:
        return 'null'
    if isinstance(v, bool):
        return '1' if v else '0'
    s = str(v)
    if s == '' or any(c in s for c in ' {}[]$"\\;\t\n'):
        return '{' + s.replace('{', '(').replace('}', ')') + '}'
    return s
try:
    d = yaml.safe_load(open(sys.argv[1]))
except Exception as e:
    sys.exit('ERROR: cannot read datasheet %s: %s' % (sys.argv[1], e))
if not isinstance(d, dict) or 'parameters' not in d:
    sys.exit('ERROR: %s has no parameters section' % sys.argv[1])
print(tcl(d))
