magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1360 1564 1360 1648
rect -1406 1560 1406 1564
rect -1418 -1591 1418 1560
rect -1406 -1595 1406 -1591
rect -1360 -1617 1360 -1595
<< nmos >>
rect -100 -331 100 269
<< ndiff >>
rect -158 257 -100 269
rect -158 -319 -146 257
rect -112 -319 -100 257
rect -158 -331 -100 -319
rect 100 257 158 269
rect 100 -319 112 257
rect 146 -319 158 257
rect 100 -331 158 -319
<< ndiffc >>
rect -146 -319 -112 257
rect 112 -319 146 257
<< poly >>
rect -100 341 100 357
rect -100 307 -84 341
rect 84 307 100 341
rect -100 269 100 307
rect -100 -357 100 -331
<< polycont >>
rect -84 307 84 341
<< locali >>
rect -100 307 -84 341
rect 84 307 100 341
rect -146 257 -112 273
rect -146 -335 -112 -319
rect 112 257 146 273
rect 112 -335 146 -319
<< viali >>
rect -84 307 84 341
rect -146 -319 -112 257
rect 112 -319 146 257
<< metal1 >>
rect -96 341 96 347
rect -96 307 -84 341
rect 84 307 96 341
rect -96 301 96 307
rect -152 257 -106 269
rect -152 -319 -146 257
rect -112 -319 -106 257
rect -152 -331 -106 -319
rect 106 257 152 269
rect 106 -319 112 257
rect 146 -319 152 257
rect 106 -331 152 -319
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 3.0 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
