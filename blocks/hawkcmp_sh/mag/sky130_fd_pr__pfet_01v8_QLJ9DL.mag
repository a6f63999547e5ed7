magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1384 1724 1384 1760
rect -1915 -1758 1915 1724
<< nwell >>
rect -655 -498 655 464
<< pmos >>
rect -561 -436 -501 364
rect -443 -436 -383 364
rect -325 -436 -265 364
rect -207 -436 -147 364
rect -89 -436 -29 364
rect 29 -436 89 364
rect 147 -436 207 364
rect 265 -436 325 364
rect 383 -436 443 364
rect 501 -436 561 364
<< pdiff >>
rect -619 352 -561 364
rect -619 -424 -607 352
rect -573 -424 -561 352
rect -619 -436 -561 -424
rect -501 352 -443 364
rect -501 -424 -489 352
rect -455 -424 -443 352
rect -501 -436 -443 -424
rect -383 352 -325 364
rect -383 -424 -371 352
rect -337 -424 -325 352
rect -383 -436 -325 -424
rect -265 352 -207 364
rect -265 -424 -253 352
rect -219 -424 -207 352
rect -265 -436 -207 -424
rect -147 352 -89 364
rect -147 -424 -135 352
rect -101 -424 -89 352
rect -147 -436 -89 -424
rect -29 352 29 364
rect -29 -424 -17 352
rect 17 -424 29 352
rect -29 -436 29 -424
rect 89 352 147 364
rect 89 -424 101 352
rect 135 -424 147 352
rect 89 -436 147 -424
rect 207 352 265 364
rect 207 -424 219 352
rect 253 -424 265 352
rect 207 -436 265 -424
rect 325 352 383 364
rect 325 -424 337 352
rect 371 -424 383 352
rect 325 -436 383 -424
rect 443 352 501 364
rect 443 -424 455 352
rect 489 -424 501 352
rect 443 -436 501 -424
rect 561 352 619 364
rect 561 -424 573 352
rect 607 -424 619 352
rect 561 -436 619 -424
<< pdiffc >>
rect -607 -424 -573 352
rect -489 -424 -455 352
rect -371 -424 -337 352
rect -253 -424 -219 352
rect -135 -424 -101 352
rect -17 -424 17 352
rect 101 -424 135 352
rect 219 -424 253 352
rect 337 -424 371 352
rect 455 -424 489 352
rect 573 -424 607 352
<< poly >>
rect -564 445 -498 461
rect -564 411 -548 445
rect -514 411 -498 445
rect -564 395 -498 411
rect -446 445 -380 461
rect -446 411 -430 445
rect -396 411 -380 445
rect -446 395 -380 411
rect -328 445 -262 461
rect -328 411 -312 445
rect -278 411 -262 445
rect -328 395 -262 411
rect -210 445 -144 461
rect -210 411 -194 445
rect -160 411 -144 445
rect -210 395 -144 411
rect -92 445 -26 461
rect -92 411 -76 445
rect -42 411 -26 445
rect -92 395 -26 411
rect 26 445 92 461
rect 26 411 42 445
rect 76 411 92 445
rect 26 395 92 411
rect 144 445 210 461
rect 144 411 160 445
rect 194 411 210 445
rect 144 395 210 411
rect 262 445 328 461
rect 262 411 278 445
rect 312 411 328 445
rect 262 395 328 411
rect 380 445 446 461
rect 380 411 396 445
rect 430 411 446 445
rect 380 395 446 411
rect 498 445 564 461
rect 498 411 514 445
rect 548 411 564 445
rect 498 395 564 411
rect -561 364 -501 395
rect -443 364 -383 395
rect -325 364 -265 395
rect -207 364 -147 395
rect -89 364 -29 395
rect 29 364 89 395
rect 147 364 207 395
rect 265 364 325 395
rect 383 364 443 395
rect 501 364 561 395
rect -561 -462 -501 -436
rect -443 -462 -383 -436
rect -325 -462 -265 -436
rect -207 -462 -147 -436
rect -89 -462 -29 -436
rect 29 -462 89 -436
rect 147 -462 207 -436
rect 265 -462 325 -436
rect 383 -462 443 -436
rect 501 -462 561 -436
<< polycont >>
rect -548 411 -514 445
rect -430 411 -396 445
rect -312 411 -278 445
rect -194 411 -160 445
rect -76 411 -42 445
rect 42 411 76 445
rect 160 411 194 445
rect 278 411 312 445
rect 396 411 430 445
rect 514 411 548 445
<< locali >>
rect -564 411 -548 445
rect -514 411 -498 445
rect -446 411 -430 445
rect -396 411 -380 445
rect -328 411 -312 445
rect -278 411 -262 445
rect -210 411 -194 445
rect -160 411 -144 445
rect -92 411 -76 445
rect -42 411 -26 445
rect 26 411 42 445
rect 76 411 92 445
rect 144 411 160 445
rect 194 411 210 445
rect 262 411 278 445
rect 312 411 328 445
rect 380 411 396 445
rect 430 411 446 445
rect 498 411 514 445
rect 548 411 564 445
rect -607 352 -573 368
rect -607 -440 -573 -424
rect -489 352 -455 368
rect -489 -440 -455 -424
rect -371 352 -337 368
rect -371 -440 -337 -424
rect -253 352 -219 368
rect -253 -440 -219 -424
rect -135 352 -101 368
rect -135 -440 -101 -424
rect -17 352 17 368
rect -17 -440 17 -424
rect 101 352 135 368
rect 101 -440 135 -424
rect 219 352 253 368
rect 219 -440 253 -424
rect 337 352 371 368
rect 337 -440 371 -424
rect 455 352 489 368
rect 455 -440 489 -424
rect 573 352 607 368
rect 573 -440 607 -424
<< viali >>
rect -548 411 -514 445
rect -430 411 -396 445
rect -312 411 -278 445
rect -194 411 -160 445
rect -76 411 -42 445
rect 42 411 76 445
rect 160 411 194 445
rect 278 411 312 445
rect 396 411 430 445
rect 514 411 548 445
rect -607 -424 -573 352
rect -489 -424 -455 352
rect -371 -424 -337 352
rect -253 -424 -219 352
rect -135 -424 -101 352
rect -17 -424 17 352
rect 101 -424 135 352
rect 219 -424 253 352
rect 337 -424 371 352
rect 455 -424 489 352
rect 573 -424 607 352
<< metal1 >>
rect -560 445 -502 451
rect -560 411 -548 445
rect -514 411 -502 445
rect -560 405 -502 411
rect -442 445 -384 451
rect -442 411 -430 445
rect -396 411 -384 445
rect -442 405 -384 411
rect -324 445 -266 451
rect -324 411 -312 445
rect -278 411 -266 445
rect -324 405 -266 411
rect -206 445 -148 451
rect -206 411 -194 445
rect -160 411 -148 445
rect -206 405 -148 411
rect -88 445 -30 451
rect -88 411 -76 445
rect -42 411 -30 445
rect -88 405 -30 411
rect 30 445 88 451
rect 30 411 42 445
rect 76 411 88 445
rect 30 405 88 411
rect 148 445 206 451
rect 148 411 160 445
rect 194 411 206 445
rect 148 405 206 411
rect 266 445 324 451
rect 266 411 278 445
rect 312 411 324 445
rect 266 405 324 411
rect 384 445 442 451
rect 384 411 396 445
rect 430 411 442 445
rect 384 405 442 411
rect 502 445 560 451
rect 502 411 514 445
rect 548 411 560 445
rect 502 405 560 411
rect -613 352 -567 364
rect -613 -424 -607 352
rect -573 -424 -567 352
rect -613 -436 -567 -424
rect -495 352 -449 364
rect -495 -424 -489 352
rect -455 -424 -449 352
rect -495 -436 -449 -424
rect -377 352 -331 364
rect -377 -424 -371 352
rect -337 -424 -331 352
rect -377 -436 -331 -424
rect -259 352 -213 364
rect -259 -424 -253 352
rect -219 -424 -213 352
rect -259 -436 -213 -424
rect -141 352 -95 364
rect -141 -424 -135 352
rect -101 -424 -95 352
rect -141 -436 -95 -424
rect -23 352 23 364
rect -23 -424 -17 352
rect 17 -424 23 352
rect -23 -436 23 -424
rect 95 352 141 364
rect 95 -424 101 352
rect 135 -424 141 352
rect 95 -436 141 -424
rect 213 352 259 364
rect 213 -424 219 352
rect 253 -424 259 352
rect 213 -436 259 -424
rect 331 352 377 364
rect 331 -424 337 352
rect 371 -424 377 352
rect 331 -436 377 -424
rect 449 352 495 364
rect 449 -424 455 352
rect 489 -424 495 352
rect 449 -436 495 -424
rect 567 352 613 364
rect 567 -424 573 352
rect 607 -424 613 352
rect 567 -436 613 -424
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 4.0 l 0.3 m 1 nf 10 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
