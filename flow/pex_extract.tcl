# Parasitic extraction of the whole block, flat, ports as the schematic.
# HKMODE=rc: R+C (flatten, extract do resistance, ext2sim, extresist all, ext2spice extresist on)
# HKMODE=c : C only.
# HKMODE=rcc: as rc, and first a C-only extraction of the same flattened cell to HKOUTC
#   (scripts/pex_merge.tcl then takes R from the first, C from the second).
cd $::env(HKB)
addpath $::env(HKMAG)
load $::env(HKTOP)
set mode $::env(HKMODE)
if {$mode in {rc rcc}} {
    flatten hk_pex_flat
    load hk_pex_flat
}
select top cell
if {$mode eq "rcc"} {
    extract path $::env(HKB)
    extract do local
    extract do capacitance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -p $::env(HKB) -o $::env(HKOUTC)
    set mode rc
}
extract path $::env(HKB)
extract do local
extract do capacitance
if {$mode eq "rc"} { extract do resistance }
extract all
if {$mode eq "rc"} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
}
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p $::env(HKB) -o $::env(HKOUT)
quit -noprompt
