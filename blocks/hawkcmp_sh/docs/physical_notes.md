## Notes

- Floorplan (`mag/hawkcmp_sh.tcl`): sh_boot | hold capacitor XCH (45 x 45 um MiM, drawn by `hk_mim`, size from
  the netlist) in a closed p-tap guard ring on vss, sh_mem above it | metal3 routing channel | sh_clkgen and
  sh_reg (mirrored, ports facing the channel; their heights found by a dry run so that no stub or via2 of
  one net touches another's).
- The held node g never enters the channel: it is XCH's top plate (metal4, c0) itself, joined to sh_boot's
  g port by a via2/via3 stack in the gap between sh_boot and XCH (1.34 um clear of both capm, capm.11), and
  to sh_mem's g track by a stack inside M1's guard ring. M1 is sh_mem's bottom row, about 5.7 um above XCH.
- sh_boot's other ports (the clocks s, bn, b2n, ad2, the sampled node d and the supplies) run in metal2
  under XCH to the channel: XCH's bottom plate (metal3, c1 = vdd) lies between them and g. No clock crosses
  or runs beside g in the top cell; g's largest couplings to switching nets are inside sh_boot
  (xbt.sg 0.59 fF, xbt.bb 0.57 fF, bn 0.13 fF, from the island stubs crossing its track).
- layout-check (`mag/layout_check.tcl`): SD next to S1 on g from a Magic extraction of the flattened
  sh_boot (terminal nets, not drawing intent); M1 and XCH inside closed guard rings by a flood fill over
  the tap diffusion. Wrong variants: tests/cases/hawkcmp_sh/layout_wrong/.
- Extracted netlist (first layout, short set): droop passes (worst -44.6 nA), but hold_error (-61.9 nA at
  tt 20 uA) and settle_err (-128 nA at ss) miss their limits, against -22.2 / -58.6 nA on the schematic.
  Measured on the tt 20 uA hold deck: without any parasitic C the error is -2.3 nA, so it is wiring C,
  spread over many nets (removing the C of d and x alone: -43 nA; removing g's couplings to the clocks
  and bootstrap nodes makes it worse, -107 nA: the bn coupling partly cancels them). The d and x wiring C
  (61 and 49 fF, 17 fF of it d-to-x) sits mostly in sh_mem (the MC row's x and d tracks).
- The MiM's metal4-over-metal3 area is also extracted as a g-vdd wiring C (180 fF on top of the 4 pF
  device): double counted, a 4 % larger hold C (removing it changes the hold error by 2 nA).
- LVS: netgen reports sh_boot with "port errors" (the island's p-well bb is exported as an extra pin of the
  extracted sh_boot because the top cell's extraction references it through coupling C); netgen adds the pin
  and the result is "Circuits match uniquely" without property errors.
- DRC: density and fill rules are not applied to a block (no fill; KLayout deck with feol=1 beol=1 only).
