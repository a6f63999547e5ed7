# Full Magic DRC of the whole hierarchy, then GDS into build/gds.
cd $::env(HKB)
addpath $::env(HKMAG)
load $::env(HKTOP)
# flatten so every rule (including latch-up tap distances) is checked in context
flatten hk_drc_flat
load hk_drc_flat
select top cell
drc style drc(full)
drc check
drc catchup
set tot [drc list count total]
if {$tot eq ""} {set tot 0}
select top cell
foreach {why boxes} [drc listall why] { puts "HK_WHY $why ([llength $boxes])" }
puts "HK_DRC_COUNT $tot"
load $::env(HKTOP)
gds write $::env(HKB)/$::env(HKTOP).gds
quit -noprompt
