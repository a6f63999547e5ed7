## Notes

- DRC: density and fill rules are not applied to a block (no fill; KLayout deck with feol=1 beol=1 only).
- PEX (`make pex`, PEX_MODE=rcc): resistor networks from Magic extresist, capacitors from a C-only
  extraction of the same flattened layout (flow/pex_merge.tcl). Magic's extresist keeps each resistive
  net's lumped C and adds the distributed C of its R network as well (measured on v1: d1 27.6 fF in the
  plain R+C netlist against 16.1 fF C-only, every coupling term identical). PEX_MODE=rc and c stay available.
- LEF (`make lef`, Magic `lef write -hide`): pins are the metal3 port shapes; li1 to met2 are obstructed,
  so a router reaches the pins from metal4.
- v2 layout (issue 8), measured by removing or scaling extracted C in the extracted netlist and re-running the delay:
  the penalty sat on d1/d2 (pair output) and on n1 (first gain node), not on y1/y2.
  - Pair fingers use li-only source/drain strips (`HK_SDLI`, one mcon below each strip): on a W=6 L=0.2 finger the
    drain-to-source wiring C falls from 0.89 to 0.36 fF; d1-to-tail went from 37 to 19 fF.
  - The gain stage is drawn by hand (`mag/gain_stage.tcl`): four PMOS-over-NMOS columns with one metal2 drain
    joint each; n1 carries 1.7 fF of wiring instead of 6.9 fF (that alone was 7 ns of the tt delay).
  - The tail's twelve long units sit in two rows, so the pair rows set the cell's width.
- v3 layout (issue 16): the bias cell has its own generator (`mag/bias.tcl`: the 1:K pair MB1/MB2 with MB1 inside
  MB2's units, the PMOS mirror in common centroid, R1 as four series high_po segments) and sits below the Wilson
  column for now; the outline (100 x 100 um) is a later issue's. The clamp RX in `diff_stage` is placed above the load
  row as series xhigh_po segments (`hk_res_series` in `flow/hk_lib.tcl`, shared with the bias cell); its ends reach
  the load row's out/outd tracks in metal3, over the row, where metal1 or metal2 would cross the row's own wiring
  (a first try in metal1 below the pair shorted d1/d2 to the pair's p-tap strip: LVS caught it).
