# hawkcmp_sh: the limits, and how each was set

**No limit differs from the brief.** The brief fixes three figures of this block, and the datasheet
(`cace/hawkcmp_sh.yaml`) carries them as written; `spec/brief.tsv` holds them as data and `make test`
(`flow/spec_check.tcl`) fails on any difference, with cases just past each:

| Row | Brief | Limit | Bench conditions (datasheet) |
|---|---|---|---|
| `settle_err` | settles to 0.5 % of a 20 uA step within 200 ns | -100 .. 100 nA | 0 -> 20 uA step (`iin`), sampled for 200 ns (`t_sample`) |
| `t_sample_min` | (same: within 200 ns) | <= 200 ns | widths 40 ns to `t_sample` in 20 ns steps |
| `droop` | at most 50 nA over 1 us at ff and 125 C | -50 .. 50 nA | ff, 1.98 V, 125 C, run in every set (CI too), 20 uA, window `t_droop` = 1 us |

A row that misses its limit shows FAIL in the datasheet and stands on `docs/not_yet_met.md` until a design meets it
or `docs/attempts.md` shows it out of reach. Every other row is one the brief does not fix: each got its limit once,
when it was made (issue 9), from the hand analysis (`docs/hand_analysis.md`), and keeps it. The `brief` key that
some of them carried before issue 15 (the comparator's 60 uA on the supply row, the droop's 50 nA on the error
rows, the issue's stress figure) was not the brief's for this block and is gone; no limit moved with it.
The table below is the record of how each was set.

| Row | Issue 9 asked | Limit | How it was set |
|---|---|---|---|
| Settling error, 200 ns sample, 0 -> 20 uA step | within 100 nA (0.5 %) | -100 .. 100 nA | Confirmed. Hand: tau = CH/gm1 = 18-30 ns over the short set, so 0.5 % needs tau ln 200 = 110-180 ns including the slew of g: the 200 ns row holds with a small margin only at ss 1.62 V 125 C. The shortest sampling time (20 ns steps) is a row beside it with the same 200 ns limit, and the quick study's 80 ns as a goal: listed on `docs/not_yet_met.md` while missed. |
| Sample-to-hold error at 1, 10, 20 uA, every PVT point | <= 50 nA | -50 .. 50 nA | Confirmed. Hand: without the dummy, half of S1's channel charge plus its overlap under the bootstrapped gate swing gives 15-25 nA; the dummy takes most of it out. 50 nA also covers the regulation loop's remaining settling at 100 ns into hold. |
| Same error without the dummy | information | none | Information, as the issue asks (what the dummy is worth). |
| Droop over 1 us at 20 uA, every PVT point (`droop_all`) | the brief's <= 50 nA is at ff 1.98 V 125 C (`droop`) | -50 .. 50 nA at every PVT point | The brief's figure applied at every point as well (issue 15 split it: `droop` at the brief's point, `droop_all` everywhere). Hand: junction leakage (two drains on g, about 7 pA each at 125 C) gives under 1 nA over 1 us on 4 pF. |
| Error after a start with the held node at vdd (1 and 20 uA) | - | -50 .. 50 nA | Added here: a power-up leaves g near vdd (CH hangs from vdd), M1 off. The first sample must bring the loop back; the second is held to the sample-to-hold limit. Found when the benches' start of g was made explicit: from g above vdd - Vth the block held 0 A (tt 1.62 V -40 C). |
| Error and droop with out at 0.3 V and 1.35 V | within the error and droop rows | -50 .. 50 nA each | The top of the range is the comparator's highest input-pin voltage, measured on comparator v2 and again on v3 (at most 1.35 V, its `pin_voltage` row, at every supply: v3's larger M3 makes up for the bias sink's extra current in it). Hand: out can rise to x - Vdsat(MC) = 1.39 V at 1.62 V, ss: 40 mV of headroom. |
| Held-current error with mismatch, 3 sigma, 40 draws at tt, ss, ff (10 uA) | report 3 sigma | <= 50 nA | Set here: the same 50 nA as the sample-to-hold error, because the co-simulated comparator sees mismatch and systematic error alike. 40 draws leave about +-11 % on a 3-sigma figure. |
| Held-current noise, rms | report beside a hand estimate | none | Information. Hand: kT/CH x gm1 = 4-6 nA; the simulator's figure includes every device's noise (see the design note). |
| Switch on-resistance and its spread over supply, bootstrapped and plain | information | none | Information. |
| Supply current, clocked at 1 MS/s, 20 uA | <= 60 uA | <= 60 uA | Confirmed. Hand: 20 uA held + M1's standing bias (the regulation amplifier draws 1-4 uA from x) + its bias branches: 29-47 uA static over the short set. |
| Device stress, every device, every PVT point, steady cycles | <= 1.98 V + 5 % | <= 2.079 V | Confirmed (the issue's). Measured over the second, steady cycle for every device of the netlist, with gear integration (trapezoidal steps invent overshoot on the clock edges: see the design note); the same figure from power-up is an information row. |
| Area | - | <= 12000 um^2 | Set here: the 4 pF hold capacitor (45 x 45 um MiM) is about a fifth of it; the rest is the comparator's size class. |
| Co-simulation with the comparator: wrong decisions | every decision checked against the ideal one | 0, counted where the sampled input and the current into i2 differ by at least 100 nA | Set here. 100 nA is the two blocks' systematic-error limits added (this block's hold error 50 nA, the comparator's trip error 50 nA): closer than that, a decision may go either way by design, and one that did would fail a row that cannot be met. The smallest difference decided correctly and the decision time are information rows beside it. |
