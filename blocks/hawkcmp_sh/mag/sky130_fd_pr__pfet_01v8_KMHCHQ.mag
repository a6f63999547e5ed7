magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1754 -1758 1754 1760
<< nwell >>
rect -494 -498 494 464
<< pmos >>
rect -400 -436 400 364
<< pdiff >>
rect -458 352 -400 364
rect -458 -424 -446 352
rect -412 -424 -400 352
rect -458 -436 -400 -424
rect 400 352 458 364
rect 400 -424 412 352
rect 446 -424 458 352
rect 400 -436 458 -424
<< pdiffc >>
rect -446 -424 -412 352
rect 412 -424 446 352
<< poly >>
rect -400 445 400 461
rect -400 411 -384 445
rect 384 411 400 445
rect -400 364 400 411
rect -400 -462 400 -436
<< polycont >>
rect -384 411 384 445
<< locali >>
rect -400 411 -384 445
rect 384 411 400 445
rect -446 352 -412 368
rect -446 -440 -412 -424
rect 412 352 446 368
rect 412 -440 446 -424
<< viali >>
rect -384 411 384 445
rect -446 -424 -412 352
rect 412 -424 446 352
<< metal1 >>
rect -396 445 396 451
rect -396 411 -384 445
rect 384 411 396 445
rect -396 405 396 411
rect -452 352 -406 364
rect -452 -424 -446 352
rect -412 -424 -406 352
rect -452 -436 -406 -424
rect 406 352 452 364
rect 406 -424 412 352
rect 446 -424 452 352
rect 406 -436 452 -424
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 4.0 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
