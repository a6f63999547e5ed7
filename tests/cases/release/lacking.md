# Not yet met

Test case written by hand in the generated format (flow/not_yet_met.tcl); flow/test.sh runs flow/release.tcl on it.

## Rows that miss their limit

None.

## Items of the brief not built

None.

## Planted faults that escape

None.

## Goals beyond the limits (information: a goal is not a limit and holds no release)

None.

## Blocks whose results this list lacks

| Block | Results | Why listed |
|---|---|---|
| caseblk | datasheet rows | no blocks/caseblk/docs/caseblk_rows.tsv (make signoff BLOCK=caseblk) |

## Results this list holds (information)

None.
