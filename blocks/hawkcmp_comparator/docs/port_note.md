# Port note: paper (0.18 um, 1 V) to sky130 nfet_01v8 / pfet_01v8 (1.62-1.98 V, -40..125 C)

The paper's figures (5 nA resolution, 2.2 ns at 1 uA, 95 uW at 1 V) are comparisons only; measured values are in
`docs/hawkcmp_comparator_datasheet.md`. This is v2 (issue 8): every row is measured with the inputs driven by
pfet_01v8 mirrors on the block's own vdd (`cace/templates/pmirror_drv.sch`), as the flash slice and the sample-and-hold drive it.

| Change from the paper | Reason |
|---|---|
| Supply 1 V becomes 1.62-1.98 V | The brief fixes it, and pfet_01v8 has \|Vth\| of about 1.0 V (1.1 V cold): 1 V could not turn a PMOS on. |
| Input mirrors: improved NMOS Wilson (M1-M4), input into M4, output leg M3 to vdd at a 1/8 copy (M2 = 1 unit, M1 = 8 units of W3/L4) | Input currents flow into the pins, so the mirrors sink. Ratio condition eq. (2) at K = 1/8 from identical units (ratios by W carried narrow-width Vth errors). The 1/8 copy spends 2.5 uA per input at full scale. The paper's PMOS bias devices are not needed: the output leg goes straight to vdd. |
| M3 in a deep-n-well island, body on its source y | Input compliance (v2 row): the pin sits at VGS1 + VGS3 above vss. With M3's body on vss the body effect adds about 0.13 V and the floor is about 1.32 V at ss/fs, -40 C, 20 uA: a pfet_01v8 mirror on a 1.62 V supply cannot drive that (measured: 0.25 V row failed, offset 2.1 uA in the only sizing that came close). With the body on y the 0.13 V goes into M1's overdrive instead. Measured floor: 0.272 V below vdd at the worst of 45 PVT points. |
| M3 and M4 short and wide (W10/L0.15, 6 and 4 units) | Low VGS3 at I/8 (weak inversion) for the compliance row, and a small pin capacitance. |
| The pair's gates take y (= VGS of M1), not the paper's x node | At 1.62 V a PMOS-loaded NMOS pair cannot take a gate near 2 VGS: its drain (vdd - \|Vsg_p\|) would sit below its source. |
| Pair: 16 single-finger units of W9/L0.18 per side, two cross-coupled common-centroid rows | Short L keeps d1's overdriven swing small (the delay is mostly d1 travelling back through that swing); 29 um^2 per side is what the offset row needs. L = 0.15 was 20 % faster but failed the line-step row; L = 0.2 was 20 % slower. |
| Tail: MT (gate y2) + MT2 (gate y1), 6 units each of M1's unit | No bias cell (v1 had an xhigh-poly resistor reference): a copy of (I1 + I2)/2 cannot mismatch a separate branch or starve at 1.62 V. Gates on both y nodes: with the whole tail on y2, y1 and y2 settled at different rates after a supply step and the output flipped (line-step row). In M1's own units because short units' ratio drifted with temperature (measured: 68 uA at 125 C, 20.6 uA at -40 C with 1.4/1 units). |
| Gain stage: MP18 (PMOS CS on d1) into MN19, replica MP18R/MN19R on the diode node d2, MN20 (CS) into MP21 (gate d2), inverter MP22/MN23 | Every stage switches exactly when the pair balances (trip error a few nA at every corner). Small devices (W0.75/L0.5 P, W0.5/L0.5 N) at about 2.5 uA: the gain chain's current buys little speed (measured: twice the current, 2 % faster) and the tail needs the budget. |
| Layout: pair with li-only source/drain strips, gain stage drawn by hand | Extracted delay: the drain-to-source metal1 inside the pair's fingers and 7 fF of tracks on n1 added 9 ns; see `docs/physical.md`. |
| Limits | The brief's, as written (no limit differs: `spec/brief.tsv`, checked by `make test`); the trade-offs behind the rows not met in `docs/spec_revision.md`, the rows themselves on `docs/not_yet_met.md`. |
