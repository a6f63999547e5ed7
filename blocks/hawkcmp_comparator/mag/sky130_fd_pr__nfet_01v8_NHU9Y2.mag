magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1360 1404 1360 1488
rect -1406 1400 1406 1404
rect -1418 -1431 1418 1400
rect -1406 -1435 1406 -1431
rect -1360 -1457 1360 -1435
<< nmos >>
rect -100 -171 100 109
<< ndiff >>
rect -158 97 -100 109
rect -158 -159 -146 97
rect -112 -159 -100 97
rect -158 -171 -100 -159
rect 100 97 158 109
rect 100 -159 112 97
rect 146 -159 158 97
rect 100 -171 158 -159
<< ndiffc >>
rect -146 -159 -112 97
rect 112 -159 146 97
<< poly >>
rect -100 181 100 197
rect -100 147 -84 181
rect 84 147 100 181
rect -100 109 100 147
rect -100 -197 100 -171
<< polycont >>
rect -84 147 84 181
<< locali >>
rect -100 147 -84 181
rect 84 147 100 181
rect -146 97 -112 113
rect -146 -175 -112 -159
rect 112 97 146 113
rect 112 -175 146 -159
<< viali >>
rect -84 147 84 181
rect -146 -159 -112 97
rect 112 -159 146 97
<< metal1 >>
rect -96 181 96 187
rect -96 147 -84 181
rect 84 147 96 181
rect -96 141 96 147
rect -152 97 -106 109
rect -152 -159 -146 97
rect -112 -159 -106 97
rect -152 -171 -106 -159
rect 106 97 152 109
rect 106 -159 112 97
rect 146 -159 152 97
rect 106 -171 152 -159
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 1.4 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
