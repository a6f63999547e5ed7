# Not yet met

Test case written by hand in the generated format (flow/not_yet_met.tcl); flow/test.sh runs flow/release.tcl on it.

## Rows that miss their limit

None.

## Items of the brief not built

| Item (the brief's words) | Why listed |
|---|---|
| schematic: bias | not built (no blocks/caseblk/xschem/bias.sch) |

## Planted faults that escape

None.

## Goals beyond the limits (information: a goal is not a limit and holds no release)

None.
