# Plants: diff_stage tail source MT's drain opened: every via1 joining MT's drain stubs to the tail metal2 track is erased.
# Magic Tcl, run by scripts/faults.sh in the copy's mag/ after `make layout`; the edited diff_stage is saved.
snap internal
load diff_stage
set n 0
for {set i 1} {$i <= 64} {incr i} {
    if {[catch {select cell XMT_$i}]} break
    set b [select list]
    if {$b eq ""} break
    lassign [box values] x1 y1 x2 y2
    # the drain stub runs down from the finger to the tail track just below the row (within 1.2 um)
    box $x1 [expr {$y1 - 240}] $x2 $y1
    erase via1
    incr n
}
select clear
if {$n == 0} { puts "HK_ERROR: no XMT_* instance found in diff_stage" } else { puts "HK_FAULT open: via1 erased under $n MT fingers" }
save diff_stage
quit -noprompt
