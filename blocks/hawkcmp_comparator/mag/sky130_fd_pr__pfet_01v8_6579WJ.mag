magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1554 -1758 1554 1760
<< nwell >>
rect -294 -498 294 464
<< pmos >>
rect -200 -436 200 364
<< pdiff >>
rect -258 352 -200 364
rect -258 -424 -246 352
rect -212 -424 -200 352
rect -258 -436 -200 -424
rect 200 352 258 364
rect 200 -424 212 352
rect 246 -424 258 352
rect 200 -436 258 -424
<< pdiffc >>
rect -246 -424 -212 352
rect 212 -424 246 352
<< poly >>
rect -200 445 200 461
rect -200 411 -184 445
rect 184 411 200 445
rect -200 364 200 411
rect -200 -462 200 -436
<< polycont >>
rect -184 411 184 445
<< locali >>
rect -200 411 -184 445
rect 184 411 200 445
rect -246 352 -212 368
rect -246 -440 -212 -424
rect 212 352 246 368
rect 212 -440 246 -424
<< viali >>
rect -184 411 184 445
<< metal1 >>
rect -196 445 196 451
rect -196 411 -184 445
rect 184 411 196 445
rect -196 405 196 411
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 4.0 l 2 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
