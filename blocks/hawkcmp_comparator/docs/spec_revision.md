# hawkcmp_comparator: the limits, and the trade-offs behind the rows not met

**No limit differs from the brief.** Every row the brief fixes carries the brief's figure as written
(`cace/hawkcmp_comparator.yaml`); `spec/brief.tsv` holds the brief's table as data and `make test`
(`flow/spec_check.tcl`) fails on any difference, with cases just past each kind of figure. A row that misses its
limit shows FAIL in the datasheet and stands on `docs/not_yet_met.md`, with its best and worst figure, until a
design meets it or `docs/attempts.md` shows it out of reach (the analysis and three measured attempts).

This page no longer revises anything. Until issue 15 it recorded a milestone revision that eased five rows
(delay 30 / 35 ns, offset 1000 nA, input resistance 25 / 300 kohm, area 10,000 um^2 instead of 100 x 100 um);
those limits are withdrawn, and what follows is kept as the start of the analysis that `docs/attempts.md` needs.

| Row | Brief | Limit | Datasheet row(s) |
|---|---|---|---|
| Supply current | at most 60 uA | <= 60 uA | `idd` (worst state), `idd_balanced` (maximum) |
| Trip error at tt, 20 uA full scale | at most 50 nA | -50 .. 50 nA | `trip_error` (I2 0.5 to 19.5 uA) |
| Offset, 3 sigma, 40-run fixed-seed Monte Carlo | at most 300 nA | <= 300 nA | `offset` |
| Delay, 1 uA step, 20 fF, tt | at most 5 ns | <= 5 ns | `tpd` |
| Delay, slow corner | at most 10 ns | <= 10 ns at every non-tt PVT point | `tpd_corners` |
| Input resistance | at most 10 kohm | <= 10 kohm | `rin` (10 and 19.5 uA), `rin_low` (0.5 uA) |
| Output within 10 % of the rails | | >= 0.9 vdd / <= 0.1 vdd | `voh`, `vol` |
| Area | at most 100 x 100 um | width <= 100 um, height <= 100 um | `width`, `height` |

Rows the brief does not fix keep the limit they were made with (`spec/project_limits.tsv`): input compliance >= 0.25 V (issue 8: what a
pfet_01v8 mirror output needs to stay saturated), balanced supply current >= 20 uA (first milestone: 60 % of the
lowest figure then, to catch a dead tail), line-step margin >= 0 V.

## The trade-offs (first order; the measured figures are the datasheet's)

**Input resistance against offset.** M1 turns the input current into the voltage the pair compares
(dVy = dI/gm1), and its transconductance also sets the input resistance, Rin = (1 + gm2/gm3)/gm1 (hand and
simulated side by side per corner in `docs/hand_analysis.md`). In v3 the bias sink Ik keeps M3's gm well above M2's,
so Rin falls towards 1/gm1 (v2: about twice that). Every mismatch, referred to y and then
through gm1, is the offset: sigma_I = gm1 sigma_V. So **Rin x sigma_I >= sigma_V** for any sizing of this topology.
With the kit's Pelgrom coefficients (measured: nfet 3.4 mV um, pfet 6.6 mV um), 300 nA at 3 sigma with Rin <= 10 kohm
needs sigma_V <= 1 mV referred to y: over 100 um^2 per matched device (M1 pair, differential pair, load, and in v3
the gain stage's first pair, which RX exposes), several times the gate area v3 carries on y and d1.

**Input resistance at low current.** In weak inversion gm1 <= I/(n U_T), so Rin >= (1 + gm2/gm3) n U_T / I:
about 140 kohm at 0.5 uA at 27 C and 190 kohm at 125 C, whatever the sizes. The 10 kohm row at 0.5 uA (`rin_low`)
needs a loop gain around the input (a regulated input) that this topology does not have.

**Delay against that area.** The delay is set by the charge on y and d1. A 0.5 uA step moves y by only
dI/gm1 = 5 mV (gm1/I of 14 to 19 /V, forced by the compliance row), and the weak-inversion pair turns that into
well under 1 uA to slew d1 through its swing (the delay table of `docs/hand_analysis.md`). The tail cannot take much
more current within the 60 uA row at 125 C (in v3 the constant-gm bias, the Wilsons' sinks and the tail are all copies
of a current that rises with temperature), and the capacitance the offset row asks for on y and d1 raises the time
constant in proportion. 5 ns at tt and 10 ns at the slow corner sit beyond this at the offset v2 and v3 hold; a
speed-first sizing gives up the offset. v3 keeps the delay at 10 uA about where v2 had it and makes it hold at low
input (the threshold rows): its extra current went into the Wilsons' sinks, not the tail.

**Area.** v2's layout was 121.7 um wide and 75.4 um high. v3 adds the bias cell below the Wilson column, for now
(issue 16): the width and the height rows both fail (`docs/physical.md` has the box). A floorplan within
100 x 100 um is open work (the guard rings, the deep-n-well islands and the common centroids must stay).

## Later changes (no limit changed)
- Issue 7: the slow I1 ramp became its own information row, `transfer`; the trip row stopped enumerating supply
  and temperature.
- Issue 8: every row measured with the inputs driven by pfet_01v8 mirrors on the block's own vdd (a change of
  bench, not of limit); new rows input compliance and energy per decision (information).
- Issue 15: the brief's limits restored (above); `goal` keys looser than the limits removed; the area row split
  into width and height; the delay load made a datasheet condition (`cload`, 20 fF) so the test can compare it.
- Issue 16 (v3, the bias cell): new rows, each with its limit set when it was made and registered in
  `spec/project_limits.tsv` (the spec check holds them like the brief's): the delay at each flash threshold over the
  delay at 10 uA at the same PVT point, <= 1.5 (`tpd_thr`, with `tpd_thr_ns` for the delays themselves); start-up
  after vdd ramps of 1 us and 1 ms with the inputs at each ordered pair of 0, 10 and 20 uA, out on its correct side
  within the brief's 10 % (`startup`, >= 0.9 vdd) and a running bias (`startup_idd`, >= 5 uA; a bias that stays off
  leaves at most 2.5 uA); the bias current over PVT (`ibias`, information). The datasheet sets v2's rows beside v3's.
