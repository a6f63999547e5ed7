# Comparator v2 (issue 8): status of the work on branch v2-wip

Not signed off. `main` still holds v1. The v2 sources (schematics, benches, datasheet rows, layout generators, layout
check) are on branch `v2-wip` and, in case the branch is not carried over, in `v2_wip.patch` beside this page
(`git apply blocks/hawkcmp_comparator/docs/v2_wip.patch`, then `make layout` regenerates the .mag files). They hold
everything v2 needs except a layout and a sizing that meet the limits in force on the extracted netlist. Figures below
are measured (ngspice 45, reduced model library).

## What is done here

- Every bench drives i1 and i2 from `xschem/pmirror_drv` (pfet_01v8 mirror, 4 units of W=4 L=1 per side) on the
  block's own vdd; the figures are taken from the pin currents (0 V ammeters), so the driver's own copy error does not
  enter a row. No bench holds a rail above vdd. Input resistance keeps ideal AC test currents on top of the driver
  bias; compliance uses ideal 20 uA sources hung from vdd (a source on vdd cannot hide a pin above it).
- New rows: `compliance` (vdd minus the pin voltage at 20 uA, limit >= 0.25 V) and `energy` (information, beside the
  paper's 209 fJ).
- Topology (still the paper's): improved Wilson per input, NMOS pair with PMOS mirror load, two CS stages and an
  inverter. Changes: the Wilson feedback device M3 sits in a deep-n-well island with its body on its source y; the
  tail is a copy of I2 from the reference Wilson's y2 (no separate bias branch; the bias cell is gone); every gain
  stage is replica-biased from the load's diode node d2.
- Layout: `flow/hk_lib.tcl` draws the deep-n-well island (`hk_dnw_island`); `mag/wilson_in.tcl` puts M3 in it (fingers
  flattened into the cell so the isolated p-well extracts as y); the pair is two cross-coupled common-centroid rows with
  dummies. Magic and KLayout DRC 0, LVS unique, layout check passes and fails on its five wrong variants (one new:
  island removed).

## The compliance floor (hand analysis)

The pin sits at V(pin) = V(y) + VGS3(K I), with V(y) = VGS1(I) set by the loop (M1 carries the input current).
M4 only sets M1's drain. At 20 uA, ss or fs, -40 C, 1.62 V the row needs V(pin) <= 1.37 V.
Measured nfet_01v8 diode VGS at 20 uA, ss, -40 C: 0.78 V (W/L 5), 0.70 (20), 0.646 (80), 0.617 (160), and a source
lifted 0.6-0.7 V adds 0.09-0.135 V. With M3's body on vss the floor is therefore about 0.62 + 0.70 = 1.32 V with
both devices in deep weak inversion: every mV of M1 overdrive must come out of a 50 mV margin.
Measured consequence (round 1, body on vss): compliance met only with M3 at 1120 squares and M1 in weak inversion;
delay 34-52 ns with 10 fF per node, offset 2.1 uA (3 sigma).
With M3's body on its source (deep n-well) the 0.13 V of body effect goes into M1's overdrive: delay 19-26 ns,
offset about 0.9 uA on the schematic.

## Where it stands (candidate sizes in the schematics: M1 8 x 3/4, M2 3/4, M3 6 x 10/0.15, M4 10/0.15,
## pair 24 x 6/0.2 per side, load 6 x 1/1.5, tail 10 x 3/4)

| Row | Limit in force | Schematic (short set) | Extracted (short set) |
|---|---|---|---|
| Compliance | >= 0.25 V | 0.272 V (worst of 45 PVT points: fs 1.62 V -40 C) | 0.528 V at the short set (the cold corners are not in it) |
| Delay, tt | <= 30 ns (brief 5) | 21.0 ns | 38.6 ns (FAIL) |
| Delay, corners | <= 35 ns (brief 10) | 26.3 ns | 48.3 ns (FAIL) |
| Offset, 3 sigma, 40 draws | <= 1000 nA (brief 300) | 763 / 637 / 878 nA (tt / ss / ff) | 937 / 786 / 1077 nA (FAIL at ff) |
| Supply current | <= 60 uA | 55.4 uA | 55.2 uA |
| Line step | >= 0 V | 0.81 V | 0.81 V |
| Area | <= 10000 um^2 | - | 141.8 x 86.9 um = 12300 um^2 (FAIL) |

Measured trade-offs (about 60 sizings, schematic, short set):
- Offset against compliance is set by M1: a longer, narrower M1 lowers its own mismatch and the pair's referred
  mismatch but raises y: M1 units 2/4 gave 883 nA at ff but 0.232 V compliance; 2/3 gave 0.252 V; 3/4 gives 0.272 V.
  A wider M3 buys little (m3 6 -> 10: +16 mV).
- Speed against the line step: the output either keeps its side through the 1 ns supply step (+0.81 V) or flips
  (-1 V); every faster sizing tried (more tail current, fewer pair units, shorter gain-chain L, smaller load) flipped.
  A PMOS load with a large gate area (slow diode node d2) flips too.
- The 10/12 ns goal: the fastest sizings measured (pair L 0.15) reached 13-18 ns with 2.6-3.7 uA offset and over
  100 uA supply; a faster gain chain gave 16/19 ns at 72 uA.
- 40 draws give about +-11 % (1 sigma) on a 3-sigma estimate; the extracted netlist draws a different sample (each
  finger is its own device), so part of the 878 -> 1077 nA step is the sample.

## What the extracted netlist shows (where the 1.84x goes)

Wiring and junction C (flow/pex_netcap.tcl): d1 70 fF and d2 90 fF (37 and 45 fF of it to the tail: every source stub
of the two pair rows crosses the out/outd tracks), y1 116 fF and y2 141 fF (48 fF of it is the island's p-well to
deep-n-well junction, on y), tail 123 fF. Sensitivity, measured by adding the extracted C to the schematic netlist (schematic 21.0 / 26.3 ns):
37/45 fF from d1/d2 to the tail: 26.4 / 33.9 ns; 20/30 fF from d1/d2 to vss: 23.7 / 30.7 ns; the island junction
and wiring on y1/y2 (48 fF to vdd, 40-60 fF to vss): 21.2 / 26.6 ns. So the pair's output nodes carry the layout
penalty, and the y nodes do not. The d1/d2-to-tail C sits mostly in the pair's own fingers (source and drain m1
strips side by side over 6 um, 24 fingers a side) and their stubs. Next steps, in order:
1. Pair rows: drains up and sources down (no stub crossing the other device's track), or one row of nf=2 units with a
   longer L (L >= 0.3 keeps the gate contacts on one side) and shared drains.
2. Fewer, wider pair fingers or a narrower source/drain metal where the current allows (the d1/d2 C scales with the
   number of fingers), and the pair row next to the gain stage's input.
3. Floorplan: M1 as nf=2 units in two rows; the cell is set by M1's 4 um gates.
4. Then re-centre the sizing on the extracted delay (tail current) and offset (pair area), with the line step checked
   at every step.
