magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1454 1724 1454 1760
rect -2615 -1758 2615 1724
<< nwell >>
rect -1355 -498 1355 464
<< pmos >>
rect -1261 -436 -1061 364
rect -1003 -436 -803 364
rect -745 -436 -545 364
rect -487 -436 -287 364
rect -229 -436 -29 364
rect 29 -436 229 364
rect 287 -436 487 364
rect 545 -436 745 364
rect 803 -436 1003 364
rect 1061 -436 1261 364
<< pdiff >>
rect -1319 352 -1261 364
rect -1319 -424 -1307 352
rect -1273 -424 -1261 352
rect -1319 -436 -1261 -424
rect -1061 352 -1003 364
rect -1061 -424 -1049 352
rect -1015 -424 -1003 352
rect -1061 -436 -1003 -424
rect -803 352 -745 364
rect -803 -424 -791 352
rect -757 -424 -745 352
rect -803 -436 -745 -424
rect -545 352 -487 364
rect -545 -424 -533 352
rect -499 -424 -487 352
rect -545 -436 -487 -424
rect -287 352 -229 364
rect -287 -424 -275 352
rect -241 -424 -229 352
rect -287 -436 -229 -424
rect -29 352 29 364
rect -29 -424 -17 352
rect 17 -424 29 352
rect -29 -436 29 -424
rect 229 352 287 364
rect 229 -424 241 352
rect 275 -424 287 352
rect 229 -436 287 -424
rect 487 352 545 364
rect 487 -424 499 352
rect 533 -424 545 352
rect 487 -436 545 -424
rect 745 352 803 364
rect 745 -424 757 352
rect 791 -424 803 352
rect 745 -436 803 -424
rect 1003 352 1061 364
rect 1003 -424 1015 352
rect 1049 -424 1061 352
rect 1003 -436 1061 -424
rect 1261 352 1319 364
rect 1261 -424 1273 352
rect 1307 -424 1319 352
rect 1261 -436 1319 -424
<< pdiffc >>
rect -1307 -424 -1273 352
rect -1049 -424 -1015 352
rect -791 -424 -757 352
rect -533 -424 -499 352
rect -275 -424 -241 352
rect -17 -424 17 352
rect 241 -424 275 352
rect 499 -424 533 352
rect 757 -424 791 352
rect 1015 -424 1049 352
rect 1273 -424 1307 352
<< poly >>
rect -1261 445 -1061 461
rect -1261 411 -1245 445
rect -1077 411 -1061 445
rect -1261 364 -1061 411
rect -1003 445 -803 461
rect -1003 411 -987 445
rect -819 411 -803 445
rect -1003 364 -803 411
rect -745 445 -545 461
rect -745 411 -729 445
rect -561 411 -545 445
rect -745 364 -545 411
rect -487 445 -287 461
rect -487 411 -471 445
rect -303 411 -287 445
rect -487 364 -287 411
rect -229 445 -29 461
rect -229 411 -213 445
rect -45 411 -29 445
rect -229 364 -29 411
rect 29 445 229 461
rect 29 411 45 445
rect 213 411 229 445
rect 29 364 229 411
rect 287 445 487 461
rect 287 411 303 445
rect 471 411 487 445
rect 287 364 487 411
rect 545 445 745 461
rect 545 411 561 445
rect 729 411 745 445
rect 545 364 745 411
rect 803 445 1003 461
rect 803 411 819 445
rect 987 411 1003 445
rect 803 364 1003 411
rect 1061 445 1261 461
rect 1061 411 1077 445
rect 1245 411 1261 445
rect 1061 364 1261 411
rect -1261 -462 -1061 -436
rect -1003 -462 -803 -436
rect -745 -462 -545 -436
rect -487 -462 -287 -436
rect -229 -462 -29 -436
rect 29 -462 229 -436
rect 287 -462 487 -436
rect 545 -462 745 -436
rect 803 -462 1003 -436
rect 1061 -462 1261 -436
<< polycont >>
rect -1245 411 -1077 445
rect -987 411 -819 445
rect -729 411 -561 445
rect -471 411 -303 445
rect -213 411 -45 445
rect 45 411 213 445
rect 303 411 471 445
rect 561 411 729 445
rect 819 411 987 445
rect 1077 411 1245 445
<< locali >>
rect -1261 411 -1245 445
rect -1077 411 -1061 445
rect -1003 411 -987 445
rect -819 411 -803 445
rect -745 411 -729 445
rect -561 411 -545 445
rect -487 411 -471 445
rect -303 411 -287 445
rect -229 411 -213 445
rect -45 411 -29 445
rect 29 411 45 445
rect 213 411 229 445
rect 287 411 303 445
rect 471 411 487 445
rect 545 411 561 445
rect 729 411 745 445
rect 803 411 819 445
rect 987 411 1003 445
rect 1061 411 1077 445
rect 1245 411 1261 445
rect -1307 352 -1273 368
rect -1307 -440 -1273 -424
rect -1049 352 -1015 368
rect -1049 -440 -1015 -424
rect -791 352 -757 368
rect -791 -440 -757 -424
rect -533 352 -499 368
rect -533 -440 -499 -424
rect -275 352 -241 368
rect -275 -440 -241 -424
rect -17 352 17 368
rect -17 -440 17 -424
rect 241 352 275 368
rect 241 -440 275 -424
rect 499 352 533 368
rect 499 -440 533 -424
rect 757 352 791 368
rect 757 -440 791 -424
rect 1015 352 1049 368
rect 1015 -440 1049 -424
rect 1273 352 1307 368
rect 1273 -440 1307 -424
<< viali >>
rect -1245 411 -1077 445
rect -987 411 -819 445
rect -729 411 -561 445
rect -471 411 -303 445
rect -213 411 -45 445
rect 45 411 213 445
rect 303 411 471 445
rect 561 411 729 445
rect 819 411 987 445
rect 1077 411 1245 445
rect -1307 -424 -1273 352
rect -1049 -424 -1015 352
rect -791 -424 -757 352
rect -533 -424 -499 352
rect -275 -424 -241 352
rect -17 -424 17 352
rect 241 -424 275 352
rect 499 -424 533 352
rect 757 -424 791 352
rect 1015 -424 1049 352
rect 1273 -424 1307 352
<< metal1 >>
rect -1257 445 -1065 451
rect -1257 411 -1245 445
rect -1077 411 -1065 445
rect -1257 405 -1065 411
rect -999 445 -807 451
rect -999 411 -987 445
rect -819 411 -807 445
rect -999 405 -807 411
rect -741 445 -549 451
rect -741 411 -729 445
rect -561 411 -549 445
rect -741 405 -549 411
rect -483 445 -291 451
rect -483 411 -471 445
rect -303 411 -291 445
rect -483 405 -291 411
rect -225 445 -33 451
rect -225 411 -213 445
rect -45 411 -33 445
rect -225 405 -33 411
rect 33 445 225 451
rect 33 411 45 445
rect 213 411 225 445
rect 33 405 225 411
rect 291 445 483 451
rect 291 411 303 445
rect 471 411 483 445
rect 291 405 483 411
rect 549 445 741 451
rect 549 411 561 445
rect 729 411 741 445
rect 549 405 741 411
rect 807 445 999 451
rect 807 411 819 445
rect 987 411 999 445
rect 807 405 999 411
rect 1065 445 1257 451
rect 1065 411 1077 445
rect 1245 411 1257 445
rect 1065 405 1257 411
rect -1313 352 -1267 364
rect -1313 -424 -1307 352
rect -1273 -424 -1267 352
rect -1313 -436 -1267 -424
rect -1055 352 -1009 364
rect -1055 -424 -1049 352
rect -1015 -424 -1009 352
rect -1055 -436 -1009 -424
rect -797 352 -751 364
rect -797 -424 -791 352
rect -757 -424 -751 352
rect -797 -436 -751 -424
rect -539 352 -493 364
rect -539 -424 -533 352
rect -499 -424 -493 352
rect -539 -436 -493 -424
rect -281 352 -235 364
rect -281 -424 -275 352
rect -241 -424 -235 352
rect -281 -436 -235 -424
rect -23 352 23 364
rect -23 -424 -17 352
rect 17 -424 23 352
rect -23 -436 23 -424
rect 235 352 281 364
rect 235 -424 241 352
rect 275 -424 281 352
rect 235 -436 281 -424
rect 493 352 539 364
rect 493 -424 499 352
rect 533 -424 539 352
rect 493 -436 539 -424
rect 751 352 797 364
rect 751 -424 757 352
rect 791 -424 797 352
rect 751 -436 797 -424
rect 1009 352 1055 364
rect 1009 -424 1015 352
rect 1049 -424 1055 352
rect 1009 -436 1055 -424
rect 1267 352 1313 364
rect 1267 -424 1273 352
rect 1307 -424 1313 352
rect 1267 -436 1313 -424
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 4.0 l 1 m 1 nf 10 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
