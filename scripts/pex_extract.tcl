# C-only parasitic extraction of the whole block (flat), ports vdd vss i1 i2 out.
cd $::env(HKB)
addpath $::env(HKMAG)
load $::env(HKTOP)
select top cell
extract path $::env(HKB)
extract do local
extract do capacitance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p $::env(HKB) -o $::env(HKOUT)
quit -noprompt
