magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1404 1724 1404 1760
rect -2115 -1758 2115 1724
<< nwell >>
rect -855 -498 855 464
<< pmos >>
rect -761 -436 -661 364
rect -603 -436 -503 364
rect -445 -436 -345 364
rect -287 -436 -187 364
rect -129 -436 -29 364
rect 29 -436 129 364
rect 187 -436 287 364
rect 345 -436 445 364
rect 503 -436 603 364
rect 661 -436 761 364
<< pdiff >>
rect -819 352 -761 364
rect -819 -424 -807 352
rect -773 -424 -761 352
rect -819 -436 -761 -424
rect -661 352 -603 364
rect -661 -424 -649 352
rect -615 -424 -603 352
rect -661 -436 -603 -424
rect -503 352 -445 364
rect -503 -424 -491 352
rect -457 -424 -445 352
rect -503 -436 -445 -424
rect -345 352 -287 364
rect -345 -424 -333 352
rect -299 -424 -287 352
rect -345 -436 -287 -424
rect -187 352 -129 364
rect -187 -424 -175 352
rect -141 -424 -129 352
rect -187 -436 -129 -424
rect -29 352 29 364
rect -29 -424 -17 352
rect 17 -424 29 352
rect -29 -436 29 -424
rect 129 352 187 364
rect 129 -424 141 352
rect 175 -424 187 352
rect 129 -436 187 -424
rect 287 352 345 364
rect 287 -424 299 352
rect 333 -424 345 352
rect 287 -436 345 -424
rect 445 352 503 364
rect 445 -424 457 352
rect 491 -424 503 352
rect 445 -436 503 -424
rect 603 352 661 364
rect 603 -424 615 352
rect 649 -424 661 352
rect 603 -436 661 -424
rect 761 352 819 364
rect 761 -424 773 352
rect 807 -424 819 352
rect 761 -436 819 -424
<< pdiffc >>
rect -807 -424 -773 352
rect -649 -424 -615 352
rect -491 -424 -457 352
rect -333 -424 -299 352
rect -175 -424 -141 352
rect -17 -424 17 352
rect 141 -424 175 352
rect 299 -424 333 352
rect 457 -424 491 352
rect 615 -424 649 352
rect 773 -424 807 352
<< poly >>
rect -761 445 -661 461
rect -761 411 -745 445
rect -677 411 -661 445
rect -761 364 -661 411
rect -603 445 -503 461
rect -603 411 -587 445
rect -519 411 -503 445
rect -603 364 -503 411
rect -445 445 -345 461
rect -445 411 -429 445
rect -361 411 -345 445
rect -445 364 -345 411
rect -287 445 -187 461
rect -287 411 -271 445
rect -203 411 -187 445
rect -287 364 -187 411
rect -129 445 -29 461
rect -129 411 -113 445
rect -45 411 -29 445
rect -129 364 -29 411
rect 29 445 129 461
rect 29 411 45 445
rect 113 411 129 445
rect 29 364 129 411
rect 187 445 287 461
rect 187 411 203 445
rect 271 411 287 445
rect 187 364 287 411
rect 345 445 445 461
rect 345 411 361 445
rect 429 411 445 445
rect 345 364 445 411
rect 503 445 603 461
rect 503 411 519 445
rect 587 411 603 445
rect 503 364 603 411
rect 661 445 761 461
rect 661 411 677 445
rect 745 411 761 445
rect 661 364 761 411
rect -761 -462 -661 -436
rect -603 -462 -503 -436
rect -445 -462 -345 -436
rect -287 -462 -187 -436
rect -129 -462 -29 -436
rect 29 -462 129 -436
rect 187 -462 287 -436
rect 345 -462 445 -436
rect 503 -462 603 -436
rect 661 -462 761 -436
<< polycont >>
rect -745 411 -677 445
rect -587 411 -519 445
rect -429 411 -361 445
rect -271 411 -203 445
rect -113 411 -45 445
rect 45 411 113 445
rect 203 411 271 445
rect 361 411 429 445
rect 519 411 587 445
rect 677 411 745 445
<< locali >>
rect -761 411 -745 445
rect -677 411 -661 445
rect -603 411 -587 445
rect -519 411 -503 445
rect -445 411 -429 445
rect -361 411 -345 445
rect -287 411 -271 445
rect -203 411 -187 445
rect -129 411 -113 445
rect -45 411 -29 445
rect 29 411 45 445
rect 113 411 129 445
rect 187 411 203 445
rect 271 411 287 445
rect 345 411 361 445
rect 429 411 445 445
rect 503 411 519 445
rect 587 411 603 445
rect 661 411 677 445
rect 745 411 761 445
rect -807 352 -773 368
rect -807 -440 -773 -424
rect -649 352 -615 368
rect -649 -440 -615 -424
rect -491 352 -457 368
rect -491 -440 -457 -424
rect -333 352 -299 368
rect -333 -440 -299 -424
rect -175 352 -141 368
rect -175 -440 -141 -424
rect -17 352 17 368
rect -17 -440 17 -424
rect 141 352 175 368
rect 141 -440 175 -424
rect 299 352 333 368
rect 299 -440 333 -424
rect 457 352 491 368
rect 457 -440 491 -424
rect 615 352 649 368
rect 615 -440 649 -424
rect 773 352 807 368
rect 773 -440 807 -424
<< viali >>
rect -745 411 -677 445
rect -587 411 -519 445
rect -429 411 -361 445
rect -271 411 -203 445
rect -113 411 -45 445
rect 45 411 113 445
rect 203 411 271 445
rect 361 411 429 445
rect 519 411 587 445
rect 677 411 745 445
rect -807 -424 -773 352
rect -649 -424 -615 352
rect -491 -424 -457 352
rect -333 -424 -299 352
rect -175 -424 -141 352
rect -17 -424 17 352
rect 141 -424 175 352
rect 299 -424 333 352
rect 457 -424 491 352
rect 615 -424 649 352
rect 773 -424 807 352
<< metal1 >>
rect -757 445 -665 451
rect -757 411 -745 445
rect -677 411 -665 445
rect -757 405 -665 411
rect -599 445 -507 451
rect -599 411 -587 445
rect -519 411 -507 445
rect -599 405 -507 411
rect -441 445 -349 451
rect -441 411 -429 445
rect -361 411 -349 445
rect -441 405 -349 411
rect -283 445 -191 451
rect -283 411 -271 445
rect -203 411 -191 445
rect -283 405 -191 411
rect -125 445 -33 451
rect -125 411 -113 445
rect -45 411 -33 445
rect -125 405 -33 411
rect 33 445 125 451
rect 33 411 45 445
rect 113 411 125 445
rect 33 405 125 411
rect 191 445 283 451
rect 191 411 203 445
rect 271 411 283 445
rect 191 405 283 411
rect 349 445 441 451
rect 349 411 361 445
rect 429 411 441 445
rect 349 405 441 411
rect 507 445 599 451
rect 507 411 519 445
rect 587 411 599 445
rect 507 405 599 411
rect 665 445 757 451
rect 665 411 677 445
rect 745 411 757 445
rect 665 405 757 411
rect -813 352 -767 364
rect -813 -424 -807 352
rect -773 -424 -767 352
rect -813 -436 -767 -424
rect -655 352 -609 364
rect -655 -424 -649 352
rect -615 -424 -609 352
rect -655 -436 -609 -424
rect -497 352 -451 364
rect -497 -424 -491 352
rect -457 -424 -451 352
rect -497 -436 -451 -424
rect -339 352 -293 364
rect -339 -424 -333 352
rect -299 -424 -293 352
rect -339 -436 -293 -424
rect -181 352 -135 364
rect -181 -424 -175 352
rect -141 -424 -135 352
rect -181 -436 -135 -424
rect -23 352 23 364
rect -23 -424 -17 352
rect 17 -424 23 352
rect -23 -436 23 -424
rect 135 352 181 364
rect 135 -424 141 352
rect 175 -424 181 352
rect 135 -436 181 -424
rect 293 352 339 364
rect 293 -424 299 352
rect 333 -424 339 352
rect 293 -436 339 -424
rect 451 352 497 364
rect 451 -424 457 352
rect 491 -424 497 352
rect 451 -436 497 -424
rect 609 352 655 364
rect 609 -424 615 352
rect 649 -424 655 352
rect 609 -436 655 -424
rect 767 352 813 364
rect 767 -424 773 352
rect 807 -424 813 352
rect 767 -436 813 -424
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 4.0 l 0.5 m 1 nf 10 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
