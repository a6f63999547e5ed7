magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1310 1314 1310 1398
rect -1356 1310 1356 1314
rect -1368 -1341 1368 1310
rect -1356 -1345 1356 -1341
rect -1310 -1367 1310 -1345
<< nmos >>
rect -50 -81 50 19
<< ndiff >>
rect -108 7 -50 19
rect -108 -69 -96 7
rect -62 -69 -50 7
rect -108 -81 -50 -69
rect 50 7 108 19
rect 50 -69 62 7
rect 96 -69 108 7
rect 50 -81 108 -69
<< ndiffc >>
rect -96 -69 -62 7
rect 62 -69 96 7
<< poly >>
rect -50 91 50 107
rect -50 57 -34 91
rect 34 57 50 91
rect -50 19 50 57
rect -50 -107 50 -81
<< polycont >>
rect -34 57 34 91
<< locali >>
rect -50 57 -34 91
rect 34 57 50 91
rect -96 7 -62 23
rect -96 -85 -62 -69
rect 62 7 96 23
rect 62 -85 96 -69
<< viali >>
rect -34 57 34 91
rect -96 -69 -62 7
rect 62 -69 96 7
<< metal1 >>
rect -46 91 46 97
rect -46 57 -34 91
rect 34 57 46 91
rect -46 51 46 57
rect -102 7 -56 19
rect -102 -69 -96 7
rect -62 -69 -56 7
rect -102 -81 -56 -69
rect 56 7 102 19
rect 56 -69 62 7
rect 96 -69 102 7
rect 56 -81 102 -69
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.5 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
