# LEF abstract of the block: pins on their layers, the rest hidden as obstruction.
cd $::env(HKB)
addpath $::env(HKMAG)
load $::env(HKTOP)
select top cell
lef write $::env(HKOUT) -hide
quit -noprompt
