# Cost of the flow (hawkcmp_comparator v1)

CPU time is user+sys from `/usr/bin/time` (GNU time counts the waited-for ngspice children), never wall time alone.
The sign-off steps were timed with a make `SHELL` wrapper that puts `/usr/bin/time -a` around every recipe line;
`make test` records its own steps in `build/test/times.txt` and prints the total. Same machine (8 cores), same design,
same datasheet. Before = commit 7fb8243 (the flow as the first session left it); after = this flow.

## What made it cheaper

1. **Reduced model library** (`flow/models.tcl`): the kit's own `.lib` sections with `models_fet.spice` cut to the
   FETs the decks use. A deck loads in 0.4 s instead of 3.6 s, and a Monte Carlo draw (`mc_source` re-reads the
   models) costs 0.4 s instead of 3.6 s. Same figures (checked in every `make test`, `models_match`).
2. **One ngspice thread per deck**: ngspice takes its OpenMP thread count from its `num_threads` variable, not from
   OMP_NUM_THREADS, so every deck ran one thread per core. With several decks in parallel the spinning threads cost
   4 to 10 times the CPU (measured: 4 decks on 2 cores, 9.2 CPU-s by default, 2.2 with `set num_threads=1`;
   the CI short set on 2 cores, 2087 CPU-s before, 109 after). Every deck's `.spiceinit` now sets it.
3. **Plot-only work runs once**: the 41 us transfer ramp left the 45 trip-error runs and became its own information
   row at tt 1.8 V 27 C (5 runs).
4. **CACE runs what it checks**: the trip row no longer enumerates supply and temperature (CACE ran 45 points to
   cross-check one).
5. **No repeated baseline**: the fault suite takes the run's own checks of the unmodified tree as its baseline
   inside `make test` and `make signoff` (`make faults` alone still checks a clean copy first).

## make signoff (comparator)

| Step | Before (CPU s) | After (CPU s) |
|---|---|---|
| Benches, full PVT set, schematic (843 / 888 runs) | 6926 | 666 |
| Benches, extracted netlist, short set + Monte Carlo | 442 (20 draws) | 330 (40 draws, as the sign-off states) |
| CACE cross-check | 260 | 111 |
| Hand analysis, layout, DRC, LVS, PEX, LEF, plots, Verilog | 23 | 37 |
| Planted faults (now part of the sign-off, with the brief's M3 mis-size) | - | 207 |
| **Total** | **7650 (127.5 min)** | **1351 (22.5 min)**, 5.7x cheaper; 6 min 50 s wall |

## make test (CI part, comparator)

| Step | Before (CPU s) | After (CPU s), fresh clone, 2 cores (`taskset -c 0,1 .ci/run`) |
|---|---|---|
| Benches, short set, schematic (Monte Carlo 20 draws before, 40 after) | 507 | 108 |
| Reduced models against the kit's library (new) | - | 30 |
| CACE cross-check | 395 | 193 |
| Benches, extracted netlist (20 draws before, 40 after) | 619 | 317 |
| Planted faults (M3 mis-size added) | 163 | 197 |
| Set-up, netlists, layout, DRC, LVS, PEX, LEF, plots, model, checker cases | 50 | 43 |
| **Total** | **1734 (28.9 min)** on 8 cores; 64 min on 2 cores (issue 7) | **888 (14.8 min)**; 9 min 12 s wall on 2 cores, 28 passed |

Largest change of any figure: none. All 843 schematic figures of the full set agree with the before run to 0.01 %
(`flow/compare_results.tcl`), and the first 20 draws of every extracted Monte Carlo are identical. The extracted
offset row moves from 980 nA (20 draws) to 937 nA (40 draws): the sample, not the simulator.

The before figures on 8 cores were measured on this machine while other jobs ran; the issue's 206 and 64
CPU-minutes were measured elsewhere, and on 2 cores the thread effect above inflates them most.

## Comparator v2 (issue 8), same measure

`make test` on a fresh clone pinned to 2 cores (`taskset -c 0,1 .ci/run`): 28 passed, 14.3 CPU-min (user+sys),
9 min 4 s wall. The v2 benches drive the inputs through pfet_01v8 mirrors and add the compliance and pin-voltage
rows; the cost stayed where v1's was (14.8 CPU-min).

## With hawkcmp_sh (issue 9, in development), same measure

A fresh clone of 4d1148b, `taskset -c 0,1 .ci/run`, user+sys per step from `build/test/times.txt`. The extracted
benches of hawkcmp_sh were cut short in that run by a stray `pkill` on the machine (the run's only failure: the
datasheet step found no extracted figures), so they were re-run alone on the same clone and are given separately.

| Step | CPU s |
|---|---|
| hawkcmp_comparator, all steps | 1325 |
| hawkcmp_sh, schematic short set (54 decks, Monte Carlo 40 draws, stress with gear integration) | 1952 |
| hawkcmp_sh, extracted short set, 10 Monte Carlo draws (re-run, 6 at a time) | 6330 |
| hawkcmp_sh, fault suite (short: LVS + droop and hold_error on the faulty extraction) | 589 |
| hawkcmp_sh, the rest (netlists, models, CACE, layout, DRC, LVS, PEX, LEF, Verilog) | 60 |
| **Total** | **about 10260 (171 min): about 86 min on 2 cores, over the 60-minute target** |

The extracted decks of hawkcmp_sh cost 3-6x their schematic ones (R networks on 47 nets after shorting the
segments below 10 ohm, `PEX_RMIN`). Since then CI runs 5 extracted Monte Carlo draws (`CI_MC_DRAWS`) and the fault
suite the droop row alone (3 decks instead of 9): about 1000 CPU s less, still over 60 minutes. Next: a cheaper
extracted stress bench (12 decks) and co-simulation (3 decks of about 6 CPU-min each), or moving them to the sign-off.

## With the brief's limits restored (issue 15), same measure

A fresh clone of b6aaf69 with an empty HOME, `.ci/run` on 8 cores (not pinned): 57 passed, 0 failed, 111.7 CPU-min
(user+sys, the log's own total), 20 min 31 s wall. New steps: the brief check and its 24 just-past cases (about
10 CPU-s), the release gate's cases (under 1 s); the sample-and-hold's droop row now runs at the brief's point
(ff, 1.98 V, 125 C: one more deck per source) beside `droop_all`. Still over 60 minutes on 2 cores: issue 17.
