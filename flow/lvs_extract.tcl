cd $::env(HKB)
addpath $::env(HKMAG)
load $::env(HKTOP)
select top cell
extract path $::env(HKB)
extract all
ext2spice lvs
ext2spice -p $::env(HKB) -o $::env(HKB)/$::env(HKTOP).spice
quit -noprompt
