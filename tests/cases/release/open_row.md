# Not yet met

Test case written by hand in the generated format (flow/not_yet_met.tcl); flow/test.sh runs flow/release.tcl on it.

## Rows that miss their limit

| Block | Row | Limit | Brief | Best | Worst | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| caseblk | tpd | <= 5 | 5 | 4.1 | 5.2 | ns | schematic | open |

## Items of the brief not built

None.

## Planted faults that escape

None.

## Goals beyond the limits (information: a goal is not a limit and holds no release)

None.
