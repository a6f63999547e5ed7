# Plants: diff_stage tail opened: every via1 joining the drain stubs of MT and MT2 to the tail metal2 track is erased.
# Magic Tcl, run by blocks/hawkcmp_comparator/tests/faults.sh in the copy's mag/ after `make layout`; the edited diff_stage is saved.
snap internal
load diff_stage
set n 0
# tail finger instances, from the saved cell (XMT_1 ..., XMT2_1 ...)
set fh [open diff_stage.mag]; set mt [regexp -all -inline -line {^use \S+\s+(XMT2?_\d+)$} [read $fh]]; close $fh
foreach {all inst} $mt {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    # the drain stub runs down from the finger to the tail track just below the row (within 1.2 um); its via1 may stick out of the finger's bbox by up to 0.4 um
    box [expr {$x1 - 80}] [expr {$y1 - 240}] [expr {$x2 + 80}] $y1
    erase via1
    incr n
}
select clear
if {$n == 0} { puts "HK_ERROR: no XMT_* instance found in diff_stage" } else { puts "HK_FAULT open: via1 erased under $n MT fingers" }
save diff_stage
quit -noprompt
