// hawkcmp_comparator_params.vh: written by verilog/params.tcl (make verilog) from the
// schematic results at tt 1.8 V 27 C, I2 = 10 uA, +-0.5 uA steps, 20 fF. Do not edit.
// Units: seconds and amperes.
`define HAWKCMP_TPD_RISE    16.29e-9
`define HAWKCMP_TPD_FALL    20.73e-9
`define HAWKCMP_TRIP_OFFSET 3.93e-9
