// hawkcmp_comparator_params.vh
// Written by the flow from the tt simulation; regenerate with `make verilog`.
// PLACEHOLDER values until the flow writes this file from SPICE results.
// Units: seconds and amperes (SI), real literals.
`define HAWKCMP_TPD_RISE    18e-9
`define HAWKCMP_TPD_FALL    18e-9
`define HAWKCMP_TRIP_OFFSET 0.0
