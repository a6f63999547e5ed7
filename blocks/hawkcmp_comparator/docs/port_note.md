# Port note: paper (0.18 um, 1 V) to sky130 nfet_01v8 / pfet_01v8 (1.62-1.98 V, -40..125 C)

The paper's figures (5 nA resolution, 2.2 ns at 1 uA, 95 uW at 1 V) are comparisons only; measured values are in `docs/hawkcmp_comparator_datasheet.md`.

| Change from the paper | Reason |
|---|---|
| Supply 1 V becomes 1.62-1.98 V | The brief fixes it, and sky130 pfet_01v8 has \|Vth\| of about 1.0 V (1.1 V cold), so 1 V could not turn a PMOS on. |
| Input mirrors: improved NMOS Wilson (M1-M4), with the input into diode M4 and the output leg to vdd at a 1/4 copy | Input currents flow into the pins, so the mirrors sink. Ratio condition eq. (2) is held at K = 1/4: (W/L)3/(W/L)4 = (W/L)2/(W/L)1. Copying I/4 instead of I saves 15 uA at full scale. The paper's PMOS bias devices M1-2/M7-8 are not needed, because the Wilson output current goes straight to vdd. |
| The pair's gates take the mirror's y node (= Vgs of M1) | At 1.62 V a PMOS-loaded NMOS pair cannot take a gate near 2 Vgs (x node): its drain (vdd - \|Vsg_p\| ~ 0.55 V) would sit below its source. Taking y and running the pair in weak inversion (W/L = 20) leaves the pair saturated. |
| Sizes: M1 8/4 um and M2 2/4 um (strong inversion, gm1/I = 9.4 /V), M4 32/0.5 and M3 8/0.5, pair 10/1, PMOS load 6/1, tail 48/2 | M1 is the transducer: in strong inversion its current offset falls as 1/L whatever W is, and its Vgs (~0.85 V) lifts the pair's sources, leaving the tail in saturation. A first cut with M1 in weak inversion (16/2) met Rin but gave 3x the offset and 30 ns. M3/M4 are short and wide so that gm2/gm3 stays small in Rin = (1 + gm2/gm3)/gm1. The PMOS load is wide (W/L = 6) so that its Vsg stays near \|Vth\|. With a 1/1 load at 1.62 V the pair was driven into triode at 15-20 uA inputs, and the trip error reached 1.5-3 uA. Table 1's W/L ratios (1:1, 2:1, 10:1, 3:5...) were the starting point only. |
| Gain stage: MP18 (PMOS CS), MN19 load biased by a replica (MP18R/MN19R on the diode node), then MN20 (NMOS CS) with PMOS load MP21, then the MP22/MN23 inverter | In the paper the load current is set by bias. Here the replica makes the first CS stage switch exactly when the pair is balanced at every corner, which keeps the systematic trip error to a few nA. The pair's gain is only ~100 and its tail current varies with the input level, so a bias-set load would add hundreds of nA of systematic error. |
| Bias: xhigh-poly resistor (L = 80 um) into NMOS diode MNB, mirrored to PMOS diode MPB | Replaces MB1/MB2. Two stacked diodes across 1.62 V leave almost no overdrive at the cold slow corner. The resistor sets about 2.5 uA with no start-up circuit; the tail mirrors it 12x. |
| Tail MT at 12x the bias | The tail sets the pair's gm, and with it the speed. It takes most of the 60 uA budget: the worst supply current at sign-off is 57 uA, at ff, 1.98 V, 19.5 uA inputs. |
| Limits on offset, delay and Rin revised | See `docs/spec_revision.md`: these rows are tied together by gm1 and by gate area. |
