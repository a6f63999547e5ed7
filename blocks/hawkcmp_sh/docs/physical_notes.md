## Notes

- Floorplan (`mag/hawkcmp_sh.tcl`): sh_boot | hold capacitor XCH (45 x 45 um MiM, drawn by `hk_mim`, size from
  the netlist) in a closed p-tap guard ring on vss, sh_mem above it | metal3 routing channel | sh_clkgen and
  sh_reg (mirrored, ports facing the channel; their heights found by a dry run so that no stub or via2 of
  one net touches another's).
- The held node g never enters the channel: it is XCH's top plate (metal4, c0) itself, joined to sh_boot's
  g port by a via2/via3 stack in the gap between sh_boot and XCH (1.34 um clear of both capm, capm.11), and
  to sh_mem's g track by a stack inside M1's guard ring. M1 is sh_mem's bottom row, about 5.7 um above XCH.
- sh_boot's other ports (the clocks s, ad1, ad2, bn, b2n, the sampled node d and the supplies) run in metal2
  under XCH to the channel: XCH's bottom plate (metal3, c1 = vdd) lies between them and g. No clock crosses
  or runs beside g in the top cell. In the gap between sh_boot and XCH the bottom plate is carried on in
  metal3 over those stubs (a window around g's stack), and a vdd metal2 line runs above g's stub.
- g's wiring coupling to the switching nets (C-only extraction, all capacitors between g and the net):
  before, g was an ordinary metal2 track through sh_boot's row A, crossed by the island's stubs and joiners,
  with CB's metal4 bb strip facing XCH's top plate edge: sg 0.60, bb 0.58, bn 0.14, z 0.11, m7 0.04,
  bt 0.04, s 0.04 fF (sum 1.59 fF). Now (`sh_boot.tcl`): g's metal2 ends at S1's g strip (S1's source and
  drain swapped in the finger so that its g strip faces SD); a via2 takes g into a 0.34 um metal3 run to the
  port edge, shielded on vdd all round (a 1.42 um metal2 shield under it on the old track's place, via1 onto
  the island's vdd ring, and a metal3 line each side joined around its start); bt crosses it in metal1 under
  the shield; a local-interconnect tab of the vdd ring lies under g's metal2 and first pads where they are
  over the island's p-well; row A's plain bb track (no stub used it; the island's bb strips go to the bb tap
  track) is no longer drawn, d's track is carried on under SD and S1 instead; a vdd metal4 line at the port
  edge (sh_boot 0.7 um wider, block size unchanged) screens CB's bb strip from XCH's plate. Result: bn 0.072,
  bb 0.057, sg 0.042, bt 0.021, ad2 0.010, s 0.009, ad1 0.008, z 0.006, b2n 0.005, m7 0.003, m7b 0.003 fF
  (sum 0.238 fF). Magic couples an edge to the nearest facing edge within 8 um (sidehalo): a coplanar static
  line beside g is what removes a far coupling, not distance alone. The rest is mostly device-local
  (SD's gate to its own strips: bn; S1's gate next to its g strip: sg).
- sh_clkgen (`mag/sh_clkgen.tcl`, 32.8 x 24.4 um): one row of columns. A starved stage is one column of four:
  its switching pair as in the inverter columns, the L = 2 current limiters stacked outside it and turned
  90 degrees (the long gate runs up the column), their drain bars straight into the pair's source strips,
  their gate pads tied across the column in metal2 (MNsk to the vdd tap, MPsk to the vss tap). The MOS load
  capacitors MC_<node> are a row of mirrored nfets under the vss tap, each under its node's drain vertical
  (MC_nn1 beside MC_ad1 on a jog under the tap); MC_np1 sits above the vdd tap in an extension of the n-well.
  A first version with the limiters as separate columns (49.6 um wide) made the block 152.1 x 86.5 um =
  13150 um^2, over the 12000 um^2 area limit; now 135.3 x 86.5 um = 11702 um^2.
- sh_boot: row B holds the discharge stack's lower part M7B, M7C (node m7b) and both bb pull-downs MNB, MNB2.
  The dummy SD (W 1.26) is now taller than the island's devices, so its gate track would sit 0.42 um above
  the island's bn track: its gate stub is carried on in metal1 to the island's track, and the via on its own
  (undrawn) track removed (`sh_boot.tcl`).
- layout-check (`mag/layout_check.tcl`): SD next to S1 on g from a Magic extraction of the flattened
  sh_boot (terminal nets, not drawing intent); M1 and XCH inside closed guard rings by a flood fill over
  the tap diffusion. Wrong variants: tests/cases/hawkcmp_sh/layout_wrong/.
- Extracted netlist, tt 20 uA hold-error deck (`tb_hold`, one run): +61 nA against -8.6 nA on the schematic
  (limit 50 nA), measured with the held node started at 0.6 V (`.ic`, see the next point). Two parasitic
  effects, measured on the tt deck: (1) the delay chain's port nets carry 25-39 fF of wiring (ad1 26, ad2 30,
  bn 30, b2 25, b2n 39 fF: the runs to sh_boot and sh_mem) against about 9 fF of MOS load, so every stage is
  about three times slower than in the schematic (clk to bn 12.3 ns against 3.7 ns), order and overlaps kept;
  (2) sh_boot's sg (20 fF) and bt (16.6 fF) wiring against CB (72 fF): while sampling S1's gate is only
  1.18 V above bb (1.65 V in the schematic), and at the hold start S1 turns off from about 1.45 V instead of
  vdd, so it injects much less charge than the dummy (3 x S1, sized on the schematic) takes back: the error
  goes positive. Most of sg's and bt's wiring is their four and two metal2 tracks running on past the joiners
  to sh_boot's port edge (hk_tracks draws every track to the edge): ending the internal tracks (sg, bt, z, m7,
  m7b) at their joiners is the next layout step; a smaller dummy is the circuit's alternative.
- The hold benches' DC operating point leaves g undefined: with `gmin=1e-15` a floating node is "converged"
  anywhere within volts (measured: g starts at 5.03 V on this extracted netlist, at 0.03-0.05 V on the
  schematic and on an earlier extraction, 0.005 V with gmin 1e-12). From 5 V, M1 is off and two 300 ns samples
  slew g down only to 2.2 V: the unmodified tt 20 uA deck reports a hold error of -21.1 uA (held current 0).
  The benches need a defined start for g (e.g. `.ic` or `.nodeset` on xdut.g, or gmin stepping for the
  operating point only) before the extracted rows mean anything; until then each extracted hold/droop figure
  depends on where the solver leaves g. In the planted-short suite (`make faults`) the clean extracted copy
  fails hold_error and settle_err this way (tt and ff points at -11 to -21 uA), so the short is caught by
  LVS and by droop (1704 nA against the clean layout's -27.5 nA) and those two rows are unattributed.
- The MiM's metal4-over-metal3 area is also extracted as a g-vdd wiring C (180 fF on top of the 4 pF
  device): double counted, a 4 % larger hold C (removing it changes the hold error by 2 nA).
- LVS: netgen reports sh_boot with "port errors" (the island's p-well bb is exported as an extra pin of the
  extracted sh_boot because the top cell's extraction references it through coupling C); netgen adds the pin
  and the result is "Circuits match uniquely" without property errors.
- DRC: density and fill rules are not applied to a block (no fill; KLayout deck with feol=1 beol=1 only).
