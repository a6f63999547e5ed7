magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1293 1348 1293 1432
rect -1321 1344 1321 1348
rect -1333 -1375 1333 1344
rect -1321 -1379 1321 -1375
rect -1275 -1401 1275 -1379
<< nmos >>
rect -15 -115 15 53
<< ndiff >>
rect -73 41 -15 53
rect -73 -103 -61 41
rect -27 -103 -15 41
rect -73 -115 -15 -103
rect 15 41 73 53
rect 15 -103 27 41
rect 61 -103 73 41
rect 15 -115 73 -103
<< ndiffc >>
rect -61 -103 -27 41
rect 27 -103 61 41
<< poly >>
rect -33 125 33 141
rect -33 91 -17 125
rect 17 91 33 125
rect -33 75 33 91
rect -15 53 15 75
rect -15 -141 15 -115
<< polycont >>
rect -17 91 17 125
<< locali >>
rect -33 91 -17 125
rect 17 91 33 125
rect -61 41 -27 57
rect -61 -119 -27 -103
rect 27 41 61 57
rect 27 -119 61 -103
<< viali >>
rect -17 91 17 125
rect -61 -103 -27 41
rect 27 -103 61 41
<< metal1 >>
rect -29 125 29 131
rect -29 91 -17 125
rect 17 91 29 125
rect -29 85 29 91
rect -67 41 -21 53
rect -67 -103 -61 41
rect -27 -103 -21 41
rect -67 -115 -21 -103
rect 21 41 67 53
rect 21 -103 27 41
rect 61 -103 67 41
rect 21 -115 67 -103
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.84 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
