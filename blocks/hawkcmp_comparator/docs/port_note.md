# Port note: paper (0.18 um, 1 V) to sky130 nfet_01v8 / pfet_01v8 (1.62-1.98 V, -40..125 C)

The paper's figures (5 nA resolution, 2.2 ns at 1 uA, 95 uW at 1 V) are comparisons only; measured values are in
`docs/hawkcmp_comparator_datasheet.md`. This is v3 (issue 16: the brief's bias cell, and a decision speed that holds
at low input currents); every row is measured with the inputs driven by pfet_01v8 mirrors on the block's own vdd
(`cace/templates/pmirror_drv.sch`), as the flash slice and the sample-and-hold drive it. The datasheet sets v2's rows
(main at 3edbe23, before the bias cell) beside v3's.

| Change from the paper | Reason |
|---|---|
| Supply 1 V becomes 1.62-1.98 V | The brief fixes it, and pfet_01v8 has \|Vth\| of about 1.0 V (1.1 V cold): 1 V could not turn a PMOS on. |
| Input mirrors: improved NMOS Wilson (M1-M4), input into M4, output leg M3 to vdd at a 1/8 copy (M2 = 1 unit, M1 = 8 units of W3/L4) | Input currents flow into the pins, so the mirrors sink. Ratio condition eq. (2) at K = 1/8 from identical units (ratios by W carried narrow-width Vth errors). The 1/8 copy spends 2.5 uA per input at full scale. The paper's PMOS bias devices are not needed: the output leg goes straight to vdd. |
| M3 in a deep-n-well island, body on its source y | Input compliance (v2 row): the pin sits at VGS1 + VGS3 above vss. With M3's body on vss the body effect adds about 0.13 V and the floor is about 1.32 V at ss/fs, -40 C, 20 uA: a pfet_01v8 mirror on a 1.62 V supply cannot drive that (measured: 0.25 V row failed, offset 2.1 uA in the only sizing that came close). With the body on y the 0.13 V goes into M1's overdrive instead. The floor at every PVT point is the datasheet's compliance row; v3's Ik adds to VGS3 (`docs/hand_analysis.md`). |
| M3 and M4 short and wide (W10/L0.15, 16 and 4 units) | Low VGS3 at I/8 + Ik (weak inversion) for the compliance row: M3 also carries the bias sink's Ik (below), which v2's 6 units could not take inside the 0.25 V row; its gate area is part of the input node's damping capacitance. |
| The pair's gates take y (= VGS of M1), not the paper's x node | At 1.62 V a PMOS-loaded NMOS pair cannot take a gate near 2 VGS: its drain (vdd - \|Vsg_p\|) would sit below its source. |
| Pair: 16 single-finger units of W9/L0.5 per side, two cross-coupled common-centroid rows; PMOS load W2/L2, 3 units each | 72 um^2 per side for the offset row. At equal W/L, L = 0.5 needs about 60 mV less VGS than v2's L = 0.18, which lifts the tail node at low input, where y is lowest. The load: a longer one (L = 3.6) let d2 lag d1 when vdd stepped and out flipped in the line-step row. |
| Bias cell (`bias`, the brief's fourth cell): a constant-gm reference, MB1 (1 unit, diode) against MB2 (4 units) on a high_po resistor R1 (L = 40 um), MP1/MP2 a 1:1 mirror, start-up MS1-MS3 | v2 had no bias: its tail was a copy of (I1 + I2)/2, so the comparator slowed in proportion as the input fell (43 / 81 ns at a 2.5 uA threshold against 15 / 20 ns at 10 uA, tt) and a flash slice with thresholds at 2.5 to 17.5 uA inherits that. A branch of a PMOS diode over an NMOS diode starves at ss 1.62 V -40 C (about 1.9 V of thresholds); in the beta multiplier no branch holds two diodes, so it keeps its current at 1.62 V. gm of MB1 is set by R1 alone (gm1 R1 between 1 and ln 4), not by vdd; the current rises with temperature (`docs/hand_analysis.md`). high_po, not xhigh_po: xhigh_po's -0.25 %/K would have nearly doubled the temperature spread. |
| Start-up: MS1 (long PMOS, gate nb) and MS2 form an inverter on nb; MS3 pulls pb down while nb is low | The beta multiplier also rests with no current. MS1's gate on nb (not vss) switches it off once the cell runs, at the low supplies; the start-up rows ramp vdd in 1 us and 1 ms and a planted fault removes MS3. |
| Tail: MT + MT2 on nb, 4 units each of MB1's unit (8 x the reference) | The tail no longer follows the inputs. In MB1's own unit so the copy holds over temperature. Fewer units than v2's 12: with 6 + 6 the delay ratio between 2.5 and 10 uA grew (1.7), and 8 units keep the supply row's margin at 125 C, where the constant-gm current is highest. |
| Wilson: MK (3 units of M1's unit on nb) sinks a fixed Ik from y; MC (an nfet MOS capacitor, about 0.1 pF) on the input node | With the tail fixed, the Wilson was the slow part at low input: y moves only through M3's and M2's currents, I/8 each, so at 2.5 uA the delay was still 2.5 x the one at 10 uA. Ik keeps M3 conducting (its gm no longer falls with the input) and cannot move y or the offset: M1 carries the whole input, so y = VGS1(I) whatever Ik is. The faster Wilson loop then rang (at 2.5 uA ss 125 C it oscillated); MC on the input node damps it. Cost: Ik adds to M3's VGS (the compliance row, hence M3's 16 units) and to the supply. |
| RX: an xhigh_po resistor (L = 40 um, about 290 kohm) between the pair's outputs d1 and d2 | The remaining low-input penalty was d1's travel: overdriven, d1 ran 0.27 V away from the trip point, and at 2.5 uA the tail (whose node sits lowest there) gave the least current to bring it back. RX holds d1 near d2 and carries nothing at balance (d1 = d2 there), so the trip point stays. It lowers the pair's gain, which exposes the gain stage's first pair: MP18/MP18R and MN19/MN19R were made larger (below). 200 kohm was faster still but let out flip in the line-step row; more than 290 kohm only slows the 10 uA delay. |
| Gain stage: MP18 (PMOS CS on d1) into MN19, replica MP18R/MN19R on the diode node d2, MN20 (CS) into MP21 (gate d2), inverter MP22/MN23 | Every stage switches exactly when the pair balances (trip error a few nA at every corner). The first pair is the offset's next contributor after the pair's gain (lowered by RX): MP18/MP18R W1.5/L1.5, MN19/MN19R W2/L2; the rest stays small (W0.75/L0.75 P, W0.5/L0.5 N): the gain chain's current buys little speed and the tail needs the budget. Its currents are copies of d2's, half the tail at balance: with the tail from the bias cell they no longer depend on the input level either. |
| Layout: pair with li-only source/drain strips, gain stage drawn by hand | Extracted delay: the drain-to-source metal1 inside the pair's fingers and 7 fF of tracks on n1 added 9 ns; see `docs/physical.md`. |
| Limits | The brief's, as written (no limit differs: `spec/brief.tsv`, checked by `make test`); rows the brief does not fix keep the limit they were made with (`spec/project_limits.tsv`: the threshold-delay ratio <= 1.5, the start-up rows); the trade-offs behind the rows not met in `docs/spec_revision.md`, the rows themselves on `docs/not_yet_met.md`. |
| Layout: the bias cell has its own generator (`mag/bias.tcl`, R1 as four series segments) and sits beside the core | Placed under the Wilson column for now; the 100 x 100 um outline is a later issue's. |
