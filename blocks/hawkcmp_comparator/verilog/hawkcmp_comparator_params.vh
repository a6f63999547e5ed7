// hawkcmp_comparator_params.vh: written by verilog/params.tcl (make verilog) from
// schematic_full.txt, tt 1.8 V 27 C, I2 = 10 uA, +-0.5 uA steps, 20 fF. Do not edit.
// Units: seconds and amperes.
`define HAWKCMP_TPD_RISE    8.411e-9
`define HAWKCMP_TPD_FALL    13.43e-9
`define HAWKCMP_TRIP_OFFSET -1.81e-9
