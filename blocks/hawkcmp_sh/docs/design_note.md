# hawkcmp_sh design note

Switched-current sample-and-hold ahead of the comparator: issue 9. There is no paper behind this block, so this note
plays the port note's part: every choice, and the measurement that made it. The figures are in
`docs/hawkcmp_sh_datasheet.md`; the first-order estimates beside them are in `docs/hand_analysis.md`.

## Circuit (xschem/)

| Cell | What it does |
|---|---|
| `sh_mem` | Memory transistor M1 (pfet_01v8, 5 x W4/L1), its drain x held by the regulated cascode MC (30 x W4/L0.5), and the steering transmission gates S2 (d to `in`, sample) and S3 (d to `out`, hold). |
| `sh_reg` | The regulation amplifier: a common-gate pfet MA senses x against the diode MB, mirrors (MNL/MN2 against MPP/MP2) drive MC's gate c2. Its bias branch (MP0, gate on vss) sets 1-4 uA. |
| `sh_boot` | Sampling switch S1 (nfet W0.42/L0.15, g to d) with its bootstrap (CB, 6 x 6 um MiM; MPC, MP2, MPZ, MNS, MNBI, MNB/MNB2, M7A-M7C) and the dummy SD on g. |
| `sh_clkgen` | The non-overlapping phases from the one `clk` pin: an input buffer, eight starved delay stages, and s = a AND cd. |
| `hawkcmp_sh` | The four cells and the hold capacitor CH (cap_mim_m3_1, 45 x 45 um, 4.05 pF, g to vdd). |

`clk` high is sample. The input current flows OUT of `in` (the upstream sink pulls it): during sample S2 joins d to `in`
and S1 closes the loop g = d, so M1 carries the input current (plus the amplifier's 1-4 uA, which it carries in
both phases). On the falling edge S1 opens with g on CH, S3 joins d to `out`, and M1 delivers the same current OUT of
`out`, straight into the comparator's `i1`.

## Choices and their reasons

| Choice | Reason (measured where a figure is given) |
|---|---|
| PMOS memory | The input flows out of `in` and the held current out of `out`: a pfet on vdd sources both without a mirror, so no mirror error enters. |
| M1 in triode at a fixed Vsd (x held at vdd - 0.13 V) | `out` must reach the comparator's highest input-pin voltage, 1.35 V, at vdd = 1.62 V: 0.27 V for M1, MC and S3. A saturated M1 needs about 0.2 V of its own. In triode M1's current depends on x as much as on g, so x must not move between the phases: the same amplifier regulates it in both, and only its gain error remains (compliance rows, 0.3 V and 1.35 V). |
| Regulation bias doubled (MP0 L 20 -> 10) | With 0.3 uA at ss 125 C the loop was still settling 100 ns into hold (hold error 55 nA at 20 uA, 133 nA with `out` at 1.35 V); 0.6 uA gives 9 and 20 nA. Supply current at ff -40 C 1.98 V rose from 34 to 47 uA (limit 60). |
| CH = 4.05 pF | Settling against injection: tau = CH / gm1 is 18-30 ns (0.5 % in 110-200 ns) and a 2 pF CH doubled the hold error at ff. |
| Sampling switch: nfet, bootstrapped | g sits 0.6-1.3 V above vss, so an nfet passes it; the bootstrap holds Ron at 1.1-3.6 kohm (11 kohm with a plain gate at vdd at 1.8 V, see the Ron rows). |
| Bootstrap sequence (sh_boot) | The stress row (every device, every PVT point, 1.98 V + 5 %) failed at 2.42 V in the first design. The boosted gate sg = d + vdd is now never held against a node on a rail: at hold start CB's bottom plate bb is grounded first (MNB, tap ad1) while MP2 still joins sg to CB's top, so sg and bt fall to vdd together and S1 stays on at Vgs = vdd - g; only then MP2 opens (ad2) and the cascoded stack M7A-M7C pulls sg to vss (bn). At sample start MNB2 keeps bb on vss until b2n, after the steering has moved d, and MNBI (gate s) joins bb to d last. S1, MNBI, MNS and M7A sit in a deep-n-well p-well on bb; MPC and MP2 in an n-well on bt. |
| Dummy SD = 3 x S1 | S1 now opens from a plain gate (vdd, not d + vdd), with its body on vss like the dummy's, so the dummy tracks it over input and supply. Its width was set by the measured hold error (SD 0.6 / 0.84 / 1.05 / 1.26 um gave 63 / 44 / 27 / 7 nA at ff -40 C, 20 uA, measured before the b2 load below), not by the textbook half-width: bb and sg also move charge onto g while S1 is still on. Without the dummy the error is 134 nA (information row). |
| Starved delay stages with MOS loads | The first design's stages were L = 2 inverters: a long channel dumps its charge on its own output, and the outputs overshot the rails by 0.37-0.44 V (stress 2.42 V at ff -40 C). Short switching devices, long current-limiting devices at the rails and MOS load capacitors keep every node within 0.08 V of the rails. |
| MC_b2 four times the other loads | At ff -40 C the steering edge b2 overlapped the turn-off of S1, and the held error followed the stages' mismatch (3 sigma 53 nA at 10 uA); the slower b2 stage separates the two events: 30 nA. |
| NAND with its early input next to vss | Its series node no longer floats when `a` switches (it went 0.17 V below vss). |

## Device stress (measured)
The stress bench (`cace/templates/tb_stress.sch`) takes, for every kit device of the netlist (the probe list is
generated from the netlist by `flow/fet_probes.tcl`, so extracted runs check every extracted device), the largest
voltage between any two terminals over the second, steady cycle. It integrates with the gear method: with
trapezoidal steps of 0.1 ns the clock edges ring numerically (2.083 V at 0.1 ns and 2.088 V at 0.05 ns against
2.0615 V at 0.02 ns on the same circuit), gear at 0.1 ns gives 2.0618 V. The worst device is now a delay-stage
inverter at ff -40 C 1.98 V, 19 mV inside the limit. The first cycle from power-up, when CH starts discharged and
the first sample boosts S1's gate against a held node at 0 V, reaches 2.35 V: an information row, not a pass mark.

## Noise (information row)
The held-current noise is 21-29 nA rms at 10 uA: the noise on g while tracking, integrated from 1 Hz to 100 GHz,
times gm1. kT/CH alone accounts for 4-6 nA. ngspice's per-device contributions (tt) put the regulation amplifier's
small nfets first (MN2, MNL, MN0, MNP: 40-77 uV each at g), then M1 (35 uV): in triode, M1's current follows x, and
the amplifier's noise moves x. Much of it is flicker noise below the sample rate, which the comparator sees as a
slowly wandering offset. Larger amplifier devices are the next step; the issue sets no limit.

## Co-simulation (rows cosim_*)
`out` is wired straight to the comparator's `i1` (its schematic or extracted netlist, the same source as this block),
`i2` from the comparator's own pfet_01v8 mirror driver at 10 uA, one vdd. Decisions are counted wrong only where the
sampled input differs from the current into `i2` by at least 100 nA, the two blocks' systematic-error limits added
(hold error 50 nA, comparator trip error 50 nA): a sample closer than that may go either way by design. The
decision takes 100-170 ns after the falling edge because the comparator's input is left floating during the sample
and is pulled up to its operating point when `out` reconnects.

## Layout against the held node (mag/, docs/physical_notes.md)
On the first extracted layout the sample-to-hold error was +61 nA (tt) and +120 nA (ff, -40 C) against -9 / -5 nA on
the schematic: wiring capacitance from the bootstrap nets onto g (sg 0.60 fF, bb 0.58 fF, bn 0.14 fF, 1.59 fF in all),
which the dummy, sized on the device model, does not cancel (0.6 fF x 1.8 V of sg's fall is about 1 fC, 0.26 mV on
4 pF, 50 nA at ff). g now leaves S1 in a metal3 run shielded on vdd on every side, bt crosses it under the shield,
CH's bottom plate covers the gap to sh_boot: 0.24 fF in all, and +6 / +12 nA extracted.

## Start-up (row startup)
CH hangs from vdd, so a power-up can leave g near vdd with M1 off. Only the input current then pulls g down through
S1: CH x (vdd - g) / I_in, about 4 us at 1 uA. The row (second sample after a start with g at vdd) fails at 1 uA
(held -0.2 uA) and passes at 20 uA. The benches of the other rows start g at 1.1 V below vdd, where M1 conducts at
every PVT point (from g above vdd - |Vth| the first of them held nothing: that is how this was found). A start-up
aid (g pulled towards vss during a first, longer sample after power-up) is the next step.
