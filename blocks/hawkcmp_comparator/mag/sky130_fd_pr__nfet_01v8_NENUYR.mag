magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1293 2264 1293 2348
rect -1321 2260 1321 2264
rect -1333 -2291 1333 2260
rect -1321 -2295 1321 -2291
rect -1275 -2317 1275 -2295
<< nmos >>
rect -15 -1031 15 969
<< ndiff >>
rect -73 957 -15 969
rect -73 -1019 -61 957
rect -27 -1019 -15 957
rect -73 -1031 -15 -1019
rect 15 957 73 969
rect 15 -1019 27 957
rect 61 -1019 73 957
rect 15 -1031 73 -1019
<< ndiffc >>
rect -61 -1019 -27 957
rect 27 -1019 61 957
<< poly >>
rect -33 1041 33 1057
rect -33 1007 -17 1041
rect 17 1007 33 1041
rect -33 991 33 1007
rect -15 969 15 991
rect -15 -1057 15 -1031
<< polycont >>
rect -17 1007 17 1041
<< locali >>
rect -33 1007 -17 1041
rect 17 1007 33 1041
rect -61 957 -27 973
rect -61 -1035 -27 -1019
rect 27 957 61 973
rect 27 -1035 61 -1019
<< viali >>
rect -17 1007 17 1041
rect -61 -1019 -27 957
rect 27 -1019 61 957
<< metal1 >>
rect -29 1041 29 1047
rect -29 1007 -17 1041
rect 17 1007 29 1041
rect -29 1001 29 1007
rect -67 957 -21 969
rect -67 -1019 -61 957
rect -27 -1019 -21 957
rect -67 -1031 -21 -1019
rect 21 957 67 969
rect 21 -1019 27 957
rect 61 -1019 67 957
rect 21 -1031 67 -1019
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 10.0 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
