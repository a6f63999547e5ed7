## Notes

- DRC: density and fill rules are not applied to a block (no fill; KLayout deck with feol=1 beol=1 only).
- PEX (`make pex`, PEX_MODE=rcc): resistor networks from Magic extresist, capacitors from a C-only
  extraction of the same flattened layout (flow/pex_merge.tcl). Magic's extresist keeps each resistive
  net's lumped C and adds the distributed C of its R network as well (measured on v1: d1 27.6 fF in the
  plain R+C netlist against 16.1 fF C-only, every coupling term identical). PEX_MODE=rc and c stay available.
- LEF (`make lef`, Magic `lef write -hide`): pins are the metal3 port shapes; li1 to met2 are obstructed,
  so a router reaches the pins from metal4.
