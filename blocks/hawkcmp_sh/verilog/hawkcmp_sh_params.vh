// hawkcmp_sh_params.vh: written by verilog/params.tcl (make verilog) from the
// schematic results at tt 1.8 V 27 C, out at 0.9 V. Do not edit.
// Units: seconds and amperes. HOLD_ERR_*: held current 100 ns into hold minus the input at the
// end of the sample (hold_error row, iin = 1, 10, 20 uA). TAU = T_SAMPLE_MIN / ln(20 uA / 100 nA).
`define HAWKCMP_SH_HOLD_ERR_1U   -9.84e-10
`define HAWKCMP_SH_HOLD_ERR_10U  -5.79e-09
`define HAWKCMP_SH_HOLD_ERR_20U  -1.32e-08
`define HAWKCMP_SH_T_SAMPLE_MIN  1.6e-07
`define HAWKCMP_SH_TAU           3.01983e-08
