#!/usr/bin/env tclsh
# Writes the behavioural model's typical figures and its test table from the SPICE results:
# verilog/hawkcmp_sh_params.vh (tt, 1.8 V, 27 C: sample-to-hold error at 1/10/20 uA, shortest
#   sampling time and the first-order settling time constant derived from it)
# tests/cases/hawkcmp_sh/verilog_cases.txt (sample/hold cycles with the held current the model must
#   give, computed here from the same figures, independently of the model's code).
# usage: tclsh verilog/params.tcl RESULTS   (make verilog; CI: make verilog-short, the same figures from the short set)
# Only the tt 1.8 V 27 C point is read, which both PVT sets hold: the output does not depend on the set.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. flow lib.tcl]
set root [file normalize [file join $here .. .. ..]]
if {[llength $argv] != 1} { die "usage: params.tcl RESULTS" }
set rows [read_results [lindex $argv 0]]
# results are in SI units. Round each figure once to what the .vh carries, and compute the
# expected values below from the rounded figures, so that model and table agree exactly.
proc r6 {x} { return [format %.6g $x] }
foreach i {1 10 20} { set err($i) [r6 [lindex [typ_result $rows hold_error [list iin $i]] 0]] }
set tsmin [lindex [typ_result $rows t_sample_min {iin 20}] 1]
if {![string is double -strict $tsmin] || $tsmin <= 0} { die "t_sample_min at tt is not a positive time: $tsmin" }
set tsmin [r6 $tsmin]
# first-order settling: t_sample_min is the shortest sample width (of the bench's grid) after which
# a 0 -> 20 uA step is within 100 nA, so tau = t_sample_min / ln(20 uA / 100 nA) (conservative:
# the true width lies between the previous grid point and t_sample_min)
set FS 20e-6; set STOL 100e-9
set tau [r6 [expr {$tsmin / log($FS/$STOL)}]]

set fh [open $here/hawkcmp_sh_params.vh w]
puts $fh "// hawkcmp_sh_params.vh: written by verilog/params.tcl (make verilog) from the
// [lindex [split [file tail [lindex $argv 0]] _] 0] results at tt 1.8 V 27 C, out at 0.9 V. Do not edit.
// Units: seconds and amperes. HOLD_ERR_*: held current 100 ns into hold minus the input at the
// end of the sample (hold_error row, iin = 1, 10, 20 uA). TAU = T_SAMPLE_MIN / ln(20 uA / 100 nA).
`define HAWKCMP_SH_HOLD_ERR_1U   $err(1)
`define HAWKCMP_SH_HOLD_ERR_10U  $err(10)
`define HAWKCMP_SH_HOLD_ERR_20U  $err(20)
`define HAWKCMP_SH_T_SAMPLE_MIN  $tsmin
`define HAWKCMP_SH_TAU           $tau"
close $fh

# the model's figures, computed here on their own: error interpolated linearly in the current
# between 1, 10 and 20 uA, constant outside; tracking starts from the held value of the last hold
proc herr {i} {
    global err
    if {$i <= 1e-6}  { return $err(1) }
    if {$i >= 20e-6} { return $err(20) }
    if {$i <= 10e-6} { return [expr {$err(1) + ($err(10)-$err(1))*($i-1e-6)/9e-6}] }
    return [expr {$err(10) + ($err(20)-$err(10))*($i-10e-6)/10e-6}]
}
# held current after a long sample of iprev, then a sample of width tns at iin
proc held {iprev iin tns} {
    global tau
    set h0 [expr {$iprev + [herr $iprev]}]
    set trk [expr {$iin + ($h0 - $iin)*exp(-$tns*1e-9/$tau)}]
    return [expr {$trk + [herr $trk]}]
}
set TOL 1e-10
set ts [expr {round($tsmin*1e9)}]
set tlong [expr {int(ceil(30*$tau*1e9))}]
set tshort [expr {max(1, int(round($ts/5.0)))}]
proc case {iprev iin tns ihold} {
    global TOL
    return "$iprev $iin $tns $ihold [format %.10e [held $iprev $iin $tns]] $TOL"
}
file mkdir $root/tests/cases/hawkcmp_sh
set fh [open $root/tests/cases/hawkcmp_sh/verilog_cases.txt w]
puts $fh "# Written by blocks/hawkcmp_sh/verilog/params.tcl from the SPICE results (tt): do not edit.
# i_prev_A i_in_A t_sample_ns i_in_hold_A expected_out_A tolerance_A
#   the bench samples i_prev_A long (30 tau), holds, then samples i_in_A for t_sample_ns (i_in_A applied
#   as the sample starts), holds; i_in_hold_A is applied 10 ns into that hold (out must not follow);
#   out is checked 1 ns and 100 ns into the hold (and must be 0 during the sample).
# figures: hold error [format %.4g [expr {$err(1)*1e9}]] / [format %.4g [expr {$err(10)*1e9}]] / [format %.4g [expr {$err(20)*1e9}]] nA at 1 / 10 / 20 uA, t_sample_min $ts ns, tau [format %.4g [expr {$tau*1e9}]] ns
# settled samples ($tlong ns = 30 tau) at the characterised currents: out = input + hold_error
[case 0 1e-6 $tlong 0]
[case 0 10e-6 $tlong 20e-6]
[case 0 20e-6 $tlong 0]
# between the characterised currents (error interpolated), and zero input (error of 1 uA)
[case 20e-6 5e-6 $tlong 10e-6]
[case 0 15e-6 $tlong 0]
[case 10e-6 0 $tlong 20e-6]
# the datasheet's settling condition: 0 -> 20 uA step as a sample of t_sample_min starts (about 100 nA short)
[case 0 20e-6 $ts 0]
# and down, 20 uA -> 0
[case 20e-6 0 $ts 10e-6]
# a short sample ($tshort ns): far from settled
[case 0 20e-6 $tshort 5e-6]
# above full scale: the model warns once and does not clamp
[case 10e-6 25e-6 $tlong 0]"
close $fh
puts "verilog: hold error [format %.3g [expr {$err(1)*1e9}]] / [format %.3g [expr {$err(10)*1e9}]] / [format %.3g [expr {$err(20)*1e9}]] nA at 1 / 10 / 20 uA, t_sample_min $ts ns, tau [format %.3g [expr {$tau*1e9}]] ns"
