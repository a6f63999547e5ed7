magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1360 1514 1360 1598
rect -1406 1510 1406 1514
rect -1418 -1541 1418 1510
rect -1406 -1545 1406 -1541
rect -1360 -1567 1360 -1545
<< nmos >>
rect -100 -281 100 219
<< ndiff >>
rect -158 207 -100 219
rect -158 -269 -146 207
rect -112 -269 -100 207
rect -158 -281 -100 -269
rect 100 207 158 219
rect 100 -269 112 207
rect 146 -269 158 207
rect 100 -281 158 -269
<< ndiffc >>
rect -146 -269 -112 207
rect 112 -269 146 207
<< poly >>
rect -100 291 100 307
rect -100 257 -84 291
rect 84 257 100 291
rect -100 219 100 257
rect -100 -307 100 -281
<< polycont >>
rect -84 257 84 291
<< locali >>
rect -100 257 -84 291
rect 84 257 100 291
rect -146 207 -112 223
rect -146 -285 -112 -269
rect 112 207 146 223
rect 112 -285 146 -269
<< viali >>
rect -84 257 84 291
rect -146 -269 -112 207
rect 112 -269 146 207
<< metal1 >>
rect -96 291 96 297
rect -96 257 -84 291
rect 84 257 96 291
rect -96 251 96 257
rect -152 207 -106 219
rect -152 -269 -146 207
rect -112 -269 -106 207
rect -152 -281 -106 -269
rect 106 207 152 219
rect 106 -269 112 207
rect 146 -269 152 207
rect 106 -281 152 -269
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2.5 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
