magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1293 1390 1293 1474
rect -1321 1386 1321 1390
rect -1333 -1417 1333 1386
rect -1321 -1421 1321 -1417
rect -1275 -1443 1275 -1421
<< nmos >>
rect -15 -157 15 95
<< ndiff >>
rect -73 83 -15 95
rect -73 -145 -61 83
rect -27 -145 -15 83
rect -73 -157 -15 -145
rect 15 83 73 95
rect 15 -145 27 83
rect 61 -145 73 83
rect 15 -157 73 -145
<< ndiffc >>
rect -61 -145 -27 83
rect 27 -145 61 83
<< poly >>
rect -33 167 33 183
rect -33 133 -17 167
rect 17 133 33 167
rect -33 117 33 133
rect -15 95 15 117
rect -15 -183 15 -157
<< polycont >>
rect -17 133 17 167
<< locali >>
rect -33 133 -17 167
rect 17 133 33 167
rect -61 83 -27 99
rect -61 -161 -27 -145
rect 27 83 61 99
rect 27 -161 61 -145
<< viali >>
rect -17 133 17 167
rect -61 -145 -27 83
rect 27 -145 61 83
<< metal1 >>
rect -29 167 29 173
rect -29 133 -17 167
rect 17 133 29 167
rect -29 127 29 133
rect -67 83 -21 95
rect -67 -145 -61 83
rect -27 -145 -21 83
rect -67 -157 -21 -145
rect 21 83 67 95
rect 21 -145 27 83
rect 61 -145 67 83
rect 21 -157 67 -145
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 1.26 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
