# Cost of the flow (hawkcmp_comparator v1)

CPU time is user+sys from `/usr/bin/time` (GNU time counts the waited-for ngspice children), never wall time.
The sign-off steps were timed by running make with a `SHELL` wrapper that puts `/usr/bin/time -a -o steps.txt` around
every recipe line; `make test` records its own steps in `build/test/times.txt`. Same machine (8 cores, shared with other
jobs during both runs, so single figures carry some noise), same design, same datasheet.
Before = commit 7fb8243 (flow as the first session left it); after = this flow.

## make signoff (comparator)

| Step | Before (CPU s) | After (CPU s) | Why it changed |
|---|---|---|---|
| Benches, full PVT set, schematic (843 / 888 runs) | 6926 | 1432 | every run loads the reduced model library (0.4 s instead of 3.6 s); the 41 us transfer ramp runs only at tt 1.8 V 27 C (its own info row, 5 runs) instead of inside all 45 trip runs; Monte Carlo draws re-read 0.4 s of models instead of 3.6 s |
| Benches, extracted netlist, short set + Monte Carlo | 442 (20 draws) | 530 (40 draws) | the sign-off now uses the 40 draws it states (the first 20 are identical); KLU solver |
| CACE cross-check | 260 | 86 | trip_error no longer enumerates supply and temperature (CACE ran 45 points where it checks one) |
| Hand analysis, layout, DRC, LVS, PEX, LEF, plots, Verilog | 23 | 24 | - |
| Planted faults (new in the sign-off) | - | 592 | the brief's M3 mis-size and every other fault are now part of the sign-off (a clean-copy baseline is no longer repeated there) |
| **Total** | **7650 (127.5 min)** | **2665 (44.4 min)**; 2073 (34.6 min) like for like, without the faults | 3.7x cheaper for the same work |

Largest change of any figure: none. All 843 schematic figures of the full set agree to 0.01 % (checked with
`flow/compare_results.tcl` against the before run), and the first 20 draws of every extracted Monte Carlo are identical.
The extracted offset row moves from 980 nA (20 draws) to 937 nA (40 draws): the sample, not the simulator.

## make test (CI part, comparator)

| Step | Before (CPU s) | After (CPU s) |
|---|---|---|
| Benches, short set, schematic (Monte Carlo 20 draws before, 40 after) | 507 | see below |
| CACE cross-check | 395 | see below |
| Benches, extracted netlist (20 draws before, 40 after) | 619 | see below |
| Planted faults | 163 | see below |
| Set-up, netlists, layout, DRC, LVS, PEX, LEF, plots, model, checker cases | 50 | see below |
| **Total** | **1734 (28.9 min)** | see below |

The figures above were measured on this machine, which is faster than the one in the issue (206 and 64 CPU-minutes
there for the same two commands); the ratios are what carry over.
