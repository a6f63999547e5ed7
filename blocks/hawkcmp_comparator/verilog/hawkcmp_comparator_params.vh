// hawkcmp_comparator_params.vh: written by verilog/params.tcl (make verilog) from the
// schematic results at tt 1.8 V 27 C, I2 = 10 uA, +-0.5 uA steps, 20 fF. Do not edit.
// Units: seconds and amperes.
`define HAWKCMP_TPD_RISE    21.66e-9
`define HAWKCMP_TPD_FALL    22.04e-9
`define HAWKCMP_TRIP_OFFSET 8.941e-9
// delay at I2 over the delay at 10 uA (worse edge), at the flash thresholds
`define HAWKCMP_TPD_SCALE_2P5  1.131
`define HAWKCMP_TPD_SCALE_5    1.01
`define HAWKCMP_TPD_SCALE_7P5  0.9862
`define HAWKCMP_TPD_SCALE_10   1
`define HAWKCMP_TPD_SCALE_12P5 1.034
`define HAWKCMP_TPD_SCALE_15   1.074
`define HAWKCMP_TPD_SCALE_17P5 1.106
