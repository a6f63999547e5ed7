# Not yet met

Test case written by hand in the generated format (flow/not_yet_met.tcl): the committed list that the checker cases
results_listed*.txt and results_missing_figure.txt are held against (datasheet.tcl -listed). Source "results": the checker labels a results file by its name up to the first "_".

## Rows that miss their limit

| Block | Row | Limit | Brief | Best | Worst | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| hawkcmp_sh | stress | <= 2.079 | - | 2.02 | 2.17 | V | results | open |
| hawkcmp_sh | settle_err | -100 .. 100 | 100 | -40 | -119 | nA | results | open |

## Items of the brief not built

None.
