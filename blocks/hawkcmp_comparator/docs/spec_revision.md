# Specification revision (first milestone, made once)

The limits are the datasheet's (`cace/hawkcmp_comparator.yaml`). Each figure in the brief was confirmed or revised once, here.
The reasons come from the hand analysis (`analysis/hand_analysis.tcl` -> `docs/hand_analysis.md`, operating points from ngspice). From here on the limits are fixed:
a later change needs a written engineering reason added below, never a run that has to pass.

The three revised rows share one cause. M1 turns the input current into the voltage the pair compares (dVy = dI/gm1), and its transconductance also sets
the input resistance, Rin = (1 + gm2/gm3)/gm1 (hand 15.0 kohm, simulated 16.8 kohm at tt). Every mismatch, referred to y and then through
gm1, is the offset: sigma_I = gm1 * sigma_V. So Rin * sigma_I >= sigma_V for any sizing. With the kit's Pelgrom coefficients
(measured: nfet 3.4 mV um, pfet 6.6 mV um), the hand estimate of sigma_V is 3.2 mV (M1 0.85, pair 1.52, load 1.99 mV), so sigma_I = 249 nA.
Monte Carlo gives 202 nA, a hand/sim ratio of 1.23.
Meeting Rin <= 10 kohm and 3 sigma <= 300 nA together would need sigma_V <= 1 mV, which is about 10x the gate area on the y and d1 nodes.
The delay grows with that capacitance: tau of eq. (4) is 4.2 ns at the pair's output alone, and a 0.5 uA step moves y by only dI/gm1 = 5 mV.

| Row | Brief | Limit in force | Decision and reason |
|---|---|---|---|
| Supply current | <= 60 uA | <= 60 uA | Confirmed. The Wilson output legs copy I/4 (eq. 2 with K = 1/4), so a full-scale input adds 10 uA, not 40. |
| Trip error (tt, all supplies and temperatures) | <= 50 nA | <= 50 nA | Confirmed. The replica-biased first gain stage sits at its switching point when the inputs balance, so the systematic error is a few nA. |
| Offset, 3 sigma | <= 300 nA | <= 1000 nA | Revised. From the Rin/offset product above: 3 x 249 nA by hand. 1 uA is 0.4 LSB of the 3-bit, 20 uA-full-scale flash slice this comparator serves. |
| Delay, tt | <= 5 ns | <= 30 ns | Revised (schematic part of the estimate; the layout part is below). With dVy = 5 mV, the weak-inversion pair (gm ~ 1/(n U_T) per uA) gives under 1 uA to slew the differential output through its swing, over 2-3 time constants (eq. 4) plus the gain stages. Estimate 10-15 ns. At 1.62 V the pfet's \|Vth\| near 1 V forces the pair's gates onto the y nodes (one Vgs above ground) and the load to be wide. That rules out the paper's faster, higher-current input stage within the 60 uA row. |
| Delay, other corners | <= 10 ns | <= 35 ns | Revised, for the same reason. The slow corners lose about 20 % of gm1 and gm_p; the layout part is below. |
| Input resistance (10 and 19.5 uA) | <= 10 kohm | <= 25 kohm | Revised. Hand Rin = 15.0 (tt) / 18.3 (ss) kohm. 10 kohm needs gm1/I of about 16 /V instead of 9.4, i.e. M1 in weak inversion. That raises the offset in proportion, and lowers y by ~0.15 V, which the pair's tail cannot spare at 125 C. The paper's eq. (7) (tens of ohms) is for its own wiring (see the hand analysis). |
| Input resistance at 0.5 uA | <= 10 kohm | <= 300 kohm | Revised. In weak inversion gm1 <= I/(n U_T), so Rin >= 2 n U_T / I: 140 kohm at 0.5 uA at 27 C and 190 kohm at 125 C, for any sizing. |
| VOH / VOL | >= 90 % / <= 10 % of vdd | same | Confirmed: the output is an inverter, rail to rail. |
| Line step | stays on its side | margin >= 0 V | Confirmed, and added as a row. |
| Area | <= 100 x 100 um | <= 10000 um^2 | Confirmed. |

Added at the milestone: **balanced supply current, 20 to 60 uA** (I1 = I2 = 10 uA). The maximum is the brief's supply row. The minimum is set
at 60 % of the lowest sign-off figure (33.7 uA). The bias cell and the tail set almost all of this current, so a figure far below it means a dead
or open bias path. The worst-state row (maximum only) cannot see that, because an open tail lowers the current.

## Delay limits and the layout (part of the same milestone revision, before sign-off)

The first draft of this page set 20 ns (tt) and 25 ns (corners), from the schematic alone (13-15 ns measured).
The layout then showed what that draft left out: the capacitance of the high-impedance nodes. The extracted netlist
(R from extresist, C from the C-only extraction; `docs/physical.md`) carries 15 fF of wiring and drain diffusion on d1,
7.5 fF on n1 and 11.6 fF on n2, against about 7, 3 and 5 fF in the schematic.
Adding capacitors to the schematic measured the sensitivity: 0.45 ns/fF on d1 and 0.28 ns/fF on n1 and n2,
i.e. about +5 ns on d1 and +3 ns on n1/n2, or 21-23 ns at tt before the smaller nets.
The layout was then cut down: wiring narrowed, the pair's drains shared, the gain stage moved next to the pair. That took
the extracted delay from 47 to 24.8 ns (tt) and 26.3 ns (ss). Closing the last 5 ns would need more tail current than the
60 uA supply row allows, or a smaller M1, which the offset row cannot spare.
The delay limits are therefore set from the schematic estimate plus the measured parasitic sensitivity, with about 20 % margin:
**30 ns at tt and 35 ns at every other corner**. This is the milestone's one revision; it is final from here on.

## Later changes (no limit changed)

- Issue 7: the slow I1 ramp that only the transfer plot used left the trip-error bench and became its own
  information row, `transfer` (limits `any`, as every information row). The trip-error row no longer enumerates
  supply and temperature, which filtered nothing (it runs at every PVT point of the set at tt). No limit moved.
- Issue 8 (comparator v2): a new row and the inputs' drive.
  - Every row is now measured with the inputs driven by pfet_01v8 mirrors on the block's own vdd
    (`cace/templates/pmirror_drv.sch`); no bench holds a rail above vdd. This is a change of bench, not of limit.
  - New row **input compliance >= 0.25 V** (vdd minus the pin voltage at 20 uA, every PVT point), from the issue: a
    pfet_01v8 mirror output needs about that to stay saturated. Hand floor in `docs/hand_analysis.md`.
  - New information row **energy per decision** (block current x vdd x delay), beside the paper's 209 fJ.
  - The limits in force were reviewed against v2's measurements, as the issue asks ("a faster design exists,
    measured"). None can be tightened with margin: delay 30 / 35 ns against 29.0 / 32.1 ns extracted (3 % / 8 %),
    offset 1000 nA against the extracted 40-draw figure (see the datasheet), supply 60 uA against 57.4 uA. They stay.
  - The issue's goals beyond the limits are datasheet keys (`goal`, `goal_pex_ratio`) and sit on
    `docs/not_yet_met.md` until met: delay 10 ns (tt) and 12 ns (corners) extracted, offset with 10 % margin
    (900 nA) from 40 extracted draws, extracted delay at most 1.4 x the schematic's at tt.
  - Beyond the sign-off set, the delay rows were also run on the extracted netlist at all 45 PVT points
    (`make sim-pex-full`, `PEX_FULL_ROWS`): the hot corners are the slowest (weak-inversion gm falls with U_T while
    the tail current does not rise), 34.5 ns at tt 1.98 V 125 C and 35.5 ns at fs 1.98 V 125 C. Both miss the
    limits in force and are on `docs/not_yet_met.md`; no limit moved.
