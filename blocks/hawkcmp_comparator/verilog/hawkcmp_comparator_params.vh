// hawkcmp_comparator_params.vh: written by verilog/params.tcl (make verilog) from the
// schematic results at tt 1.8 V 27 C, I2 = 10 uA, +-0.5 uA steps, 20 fF. Do not edit.
// Units: seconds and amperes.
`define HAWKCMP_TPD_RISE    22.55e-9
`define HAWKCMP_TPD_FALL    22.51e-9
`define HAWKCMP_TRIP_OFFSET 3.923e-9
// delay at I2 over the delay at 10 uA (worse edge), at the flash thresholds
`define HAWKCMP_TPD_SCALE_2P5  1.464
`define HAWKCMP_TPD_SCALE_5    1.174
`define HAWKCMP_TPD_SCALE_7P5  1.061
`define HAWKCMP_TPD_SCALE_10   1
`define HAWKCMP_TPD_SCALE_12P5 0.971
`define HAWKCMP_TPD_SCALE_15   0.9483
`define HAWKCMP_TPD_SCALE_17P5 0.932
