magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1293 1324 1293 1408
rect -1321 1320 1321 1324
rect -1333 -1351 1333 1320
rect -1321 -1355 1321 -1351
rect -1275 -1377 1275 -1355
<< nmos >>
rect -15 -91 15 29
<< ndiff >>
rect -73 17 -15 29
rect -73 -79 -61 17
rect -27 -79 -15 17
rect -73 -91 -15 -79
rect 15 17 73 29
rect 15 -79 27 17
rect 61 -79 73 17
rect 15 -91 73 -79
<< ndiffc >>
rect -61 -79 -27 17
rect 27 -79 61 17
<< poly >>
rect -33 101 33 117
rect -33 67 -17 101
rect 17 67 33 101
rect -33 51 33 67
rect -15 29 15 51
rect -15 -117 15 -91
<< polycont >>
rect -17 67 17 101
<< locali >>
rect -33 67 -17 101
rect 17 67 33 101
rect -61 17 -27 33
rect -61 -95 -27 -79
rect 27 17 61 33
rect 27 -95 61 -79
<< viali >>
rect -17 67 17 101
rect -61 -79 -27 17
rect 27 -79 61 17
<< metal1 >>
rect -29 101 29 107
rect -29 67 -17 101
rect 17 67 29 101
rect -29 61 29 67
rect -67 17 -21 29
rect -67 -79 -61 17
rect -27 -79 -21 17
rect -67 -91 -21 -79
rect 21 17 67 29
rect 21 -79 27 17
rect 61 -79 67 17
rect 21 -91 67 -79
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.6 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
