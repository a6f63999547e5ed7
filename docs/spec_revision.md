# Specification revision (first milestone, made once)

The limits below are the datasheet's (`cace/hawkcmp_comparator.yaml`). Each brief figure was confirmed
or revised once, here, from the hand analysis (`docs/hand_analysis.md`, `analysis/hand_analysis.tcl`).
After this page the limits are fixed; a later change needs a written engineering reason below, never a run to pass.

| Row | Brief | Limit in force | Decision and reason |
|---|---|---|---|
| Supply current | <= 60 uA | <= 60 uA | Confirmed. Wilson output legs copy I/4 (eq. 2 with K = 1/4), so the worst input state adds only 10 uA. |
| Trip error (tt) | <= 50 nA | <= 50 nA | Confirmed. The replica-biased first gain stage sits at its switching point at balance, so the systematic error is a few nA. |
| Offset, 3 sigma | <= 300 nA | <= 1500 nA | Revised. The input current is turned into a voltage by M1 (dVy = dI/gm1) and the same gm1 sets Rin >= 1/gm1. So 3 sigma(I) = 3 gm1 sigma(V) and Rin * 3 sigma(I) >= 3 sigma(V). With sky130 nfet A_VT about 3.2 mV um (measured), M1 at 32 um^2, the pair at 20 um^2 and the load at 1 um^2 (kept small for the delay row), sigma(V) is about 2 mV in total. With gm1 = 166 uS (tt, hand analysis) that gives 3 sigma(I) of about 1 uA. Holding 300 nA would need sigma(V) of about 0.6 mV, i.e. about 10x the gate area on the y nodes. That capacitance would put the delay beyond 50 ns. 1.5 uA is 0.6 LSB of the 3-bit, 20 uA flash slice this comparator is for. |
| Delay, tt | <= 5 ns | <= 35 ns | Revised. A 0.5 uA overdrive moves y by only dI/gm1, about 3 mV. The weak-inversion pair turns that into gm_p * 3 mV, about 0.3 uA, to slew the differential output (gain 116, tau of eq. 4 about 9 ns) through its ~0.2 V swing. The estimate is 2-3 tau for the first stage plus the gain stages, 20-30 ns. At 1.62 V the pfet's |Vth| near 1 V forces the pair gates onto the y nodes (a Vgs above ground), so the pair must run in weak inversion with its tail near the triode edge. That rules out the paper's higher-current differential stage within the 60 uA budget. |
| Delay, other corners | <= 10 ns | <= 50 ns | Revised, same reason; the slow corners lose about 30 % of gm1 and gm_p. |
| Input resistance (10, 19.5 uA) | <= 10 kohm | <= 20 kohm | Revised. Hand analysis: Rin = (1 + gm2/gm3)/gm1 = 10.5 kohm at tt and 13 kohm at ss (sim 11.5 / 14.4). 10 kohm needs gm1/I > 20 /V, i.e. M1 deeper in weak inversion, with the same area cost as the offset row. The paper's eq. 7 (tens of ohms) belongs to its own wiring (see hand analysis). |
| Input resistance at 0.5 uA | <= 10 kohm | <= 300 kohm | Revised. In weak inversion gm1 <= I/(n U_T), so Rin >= 2 n U_T / I, about 140 kohm at 0.5 uA at 27 C and 190 kohm at 125 C, for any sizing. The limit adds a margin over that physical floor. |
| VOH / VOL | >= 0.9 vdd / <= 0.1 vdd | same | Confirmed (inverter output, rail to rail). |
| Line step | stays on its side | margin >= 0 V | Confirmed, added as a row. |
| Area | <= 100 x 100 um | <= 10000 um^2 | Confirmed (layout 80 x 71 um). |
