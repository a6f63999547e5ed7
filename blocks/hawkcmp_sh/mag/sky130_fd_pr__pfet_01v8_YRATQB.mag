magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1454 1724 1454 1760
rect -1970 -1758 1970 1724
<< nwell >>
rect -710 -498 710 464
<< pmos >>
rect -616 -436 -416 364
rect -358 -436 -158 364
rect -100 -436 100 364
rect 158 -436 358 364
rect 416 -436 616 364
<< pdiff >>
rect -674 352 -616 364
rect -674 -424 -662 352
rect -628 -424 -616 352
rect -674 -436 -616 -424
rect -416 352 -358 364
rect -416 -424 -404 352
rect -370 -424 -358 352
rect -416 -436 -358 -424
rect -158 352 -100 364
rect -158 -424 -146 352
rect -112 -424 -100 352
rect -158 -436 -100 -424
rect 100 352 158 364
rect 100 -424 112 352
rect 146 -424 158 352
rect 100 -436 158 -424
rect 358 352 416 364
rect 358 -424 370 352
rect 404 -424 416 352
rect 358 -436 416 -424
rect 616 352 674 364
rect 616 -424 628 352
rect 662 -424 674 352
rect 616 -436 674 -424
<< pdiffc >>
rect -662 -424 -628 352
rect -404 -424 -370 352
rect -146 -424 -112 352
rect 112 -424 146 352
rect 370 -424 404 352
rect 628 -424 662 352
<< poly >>
rect -616 445 -416 461
rect -616 411 -600 445
rect -432 411 -416 445
rect -616 364 -416 411
rect -358 445 -158 461
rect -358 411 -342 445
rect -174 411 -158 445
rect -358 364 -158 411
rect -100 445 100 461
rect -100 411 -84 445
rect 84 411 100 445
rect -100 364 100 411
rect 158 445 358 461
rect 158 411 174 445
rect 342 411 358 445
rect 158 364 358 411
rect 416 445 616 461
rect 416 411 432 445
rect 600 411 616 445
rect 416 364 616 411
rect -616 -462 -416 -436
rect -358 -462 -158 -436
rect -100 -462 100 -436
rect 158 -462 358 -436
rect 416 -462 616 -436
<< polycont >>
rect -600 411 -432 445
rect -342 411 -174 445
rect -84 411 84 445
rect 174 411 342 445
rect 432 411 600 445
<< locali >>
rect -616 411 -600 445
rect -432 411 -416 445
rect -358 411 -342 445
rect -174 411 -158 445
rect -100 411 -84 445
rect 84 411 100 445
rect 158 411 174 445
rect 342 411 358 445
rect 416 411 432 445
rect 600 411 616 445
rect -662 352 -628 368
rect -662 -440 -628 -424
rect -404 352 -370 368
rect -404 -440 -370 -424
rect -146 352 -112 368
rect -146 -440 -112 -424
rect 112 352 146 368
rect 112 -440 146 -424
rect 370 352 404 368
rect 370 -440 404 -424
rect 628 352 662 368
rect 628 -440 662 -424
<< viali >>
rect -600 411 -432 445
rect -342 411 -174 445
rect -84 411 84 445
rect 174 411 342 445
rect 432 411 600 445
rect -662 -424 -628 352
rect -404 -424 -370 352
rect -146 -424 -112 352
rect 112 -424 146 352
rect 370 -424 404 352
rect 628 -424 662 352
<< metal1 >>
rect -612 445 -420 451
rect -612 411 -600 445
rect -432 411 -420 445
rect -612 405 -420 411
rect -354 445 -162 451
rect -354 411 -342 445
rect -174 411 -162 445
rect -354 405 -162 411
rect -96 445 96 451
rect -96 411 -84 445
rect 84 411 96 445
rect -96 405 96 411
rect 162 445 354 451
rect 162 411 174 445
rect 342 411 354 445
rect 162 405 354 411
rect 420 445 612 451
rect 420 411 432 445
rect 600 411 612 445
rect 420 405 612 411
rect -668 352 -622 364
rect -668 -424 -662 352
rect -628 -424 -622 352
rect -668 -436 -622 -424
rect -410 352 -364 364
rect -410 -424 -404 352
rect -370 -424 -364 352
rect -410 -436 -364 -424
rect -152 352 -106 364
rect -152 -424 -146 352
rect -112 -424 -106 352
rect -152 -436 -106 -424
rect 106 352 152 364
rect 106 -424 112 352
rect 146 -424 152 352
rect 106 -436 152 -424
rect 364 352 410 364
rect 364 -424 370 352
rect 404 -424 410 352
rect 364 -436 410 -424
rect 622 352 668 364
rect 622 -424 628 352
rect 662 -424 668 352
rect 622 -436 668 -424
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 4.0 l 1 m 1 nf 5 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
