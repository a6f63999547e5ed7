#!/usr/bin/env tclsh
# Writes the behavioural model's typical figures and its test table from the SPICE results:
# verilog/hawkcmp_comparator_params.vh (tt, 1.8 V, 27 C delays and trip offset at I2 = 10 uA, and the delay at each
# flash threshold over the delay at 10 uA)
# tests/cases/hawkcmp_comparator/verilog_cases.txt (steps across the trip point with the SPICE delays).
# usage: tclsh verilog/params.tcl RESULTS   (make verilog; CI: make verilog-short, the same figures from the short set)
# Only the tt 1.8 V 27 C point is read, which both PVT sets hold: the output does not depend on the set.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. flow lib.tcl]
set root [file normalize [file join $here .. .. ..]]
if {[llength $argv] != 1} { die "usage: params.tcl RESULTS" }
# ratio rows (the delay at a threshold over the delay at 10 uA) as the datasheet takes them
set rows [apply_ratios [read_datasheet [file join $here .. cace hawkcmp_comparator.yaml]] [read_results [lindex $argv 0]]]
# results are in SI units
lassign [typ_result $rows tpd {ovd 0.5}] worst dr df
set dr [expr {$dr*1e9}]; set df [expr {$df*1e9}]
set trip [expr {[lindex [typ_result $rows trip_error {i2 10}] 0]*1e9}]
set thr {2.5 5 7.5 10 12.5 15 17.5}
foreach t $thr { set sc($t) [lindex [typ_result $rows tpd_thr [list i2 $t ovd 0.5]] 0] }
set scdef ""; foreach t $thr { append scdef [format "\n`define HAWKCMP_TPD_SCALE_%-4s %.4g" [string map {. P} $t] $sc($t)] }
set fh [open $here/hawkcmp_comparator_params.vh w]
puts $fh "// hawkcmp_comparator_params.vh: written by verilog/params.tcl (make verilog) from the\n// [lindex [split [file tail [lindex $argv 0]] _] 0] results at tt 1.8 V 27 C, I2 = 10 uA, +-0.5 uA steps, 20 fF. Do not edit.\n// Units: seconds and amperes.
`define HAWKCMP_TPD_RISE    [format %.4g $dr]e-9
`define HAWKCMP_TPD_FALL    [format %.4g $df]e-9
`define HAWKCMP_TRIP_OFFSET [format %.4g $trip]e-9
// delay at I2 over the delay at 10 uA (worse edge), at the flash thresholds$scdef"
close $fh
set r [format %.2f $dr]; set f [format %.2f $df]
set tr [expr {10e-6 + $trip*1e-9}]
set fh [open $root/tests/cases/hawkcmp_comparator/verilog_cases.txt w]
puts $fh "# Written by blocks/hawkcmp_comparator/verilog/params.tcl from the SPICE results (tt): do not edit.
# i2_A i1_start_A i1_end_A expected_out_after expected_delay_ns (-1: no change) tolerance_ns
# the datasheet's delay condition: I1 steps 0.5 uA across I2 = 10 uA
10e-6 9.5e-6 10.5e-6 1 $r 0.5
10e-6 10.5e-6 9.5e-6 0 $f 0.5
# just either side of the SPICE trip point ([format %.4g $trip] nA from I2)
10e-6 [format %.6e [expr {$tr - 20e-9}]] [format %.6e [expr {$tr + 20e-9}]] 1 $r 0.5
10e-6 [format %.6e [expr {$tr + 20e-9}]] [format %.6e [expr {$tr - 20e-9}]] 0 $f 0.5
# full-scale steps (the model has one delay per edge and threshold; SPICE is faster for large overdrive); below
# 2.5 and above 17.5 uA the model holds the end thresholds' scale
2e-6 0 20e-6 1 [format %.2f [expr {$dr*$sc(2.5)}]] 0.5
18e-6 20e-6 0 0 [format %.2f [expr {$df*$sc(17.5)}]] 0.5
# steps that stay on one side: no change
10e-6 15e-6 12e-6 1 -1 0.5
10e-6 5e-6 8e-6 0 -1 0.5
# above full scale: the model warns once and does not clamp
10e-6 5e-6 25e-6 1 $r 0.5
# the lowest and the highest flash threshold: the delays scaled by the SPICE ratio there, and between two of them
2.5e-6 2e-6 3e-6 1 [format %.2f [expr {$dr*$sc(2.5)}]] 0.5
2.5e-6 3e-6 2e-6 0 [format %.2f [expr {$df*$sc(2.5)}]] 0.5
17.5e-6 17e-6 18e-6 1 [format %.2f [expr {$dr*$sc(17.5)}]] 0.5
3.75e-6 3.25e-6 4.25e-6 1 [format %.2f [expr {$dr*($sc(2.5)+$sc(5))/2}]] 0.5"
close $fh
puts "verilog: tpd rise $r ns, fall $f ns, trip offset [format %.3g $trip] nA, delay at 2.5 uA x[format %.3g $sc(2.5)]"
