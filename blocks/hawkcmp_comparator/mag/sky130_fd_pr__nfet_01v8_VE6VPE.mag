magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1360 1567 1360 1598
rect -1489 1483 1489 1567
rect -1535 1479 1535 1483
rect -1547 -1541 1547 1479
rect -1535 -1545 1535 -1541
rect -1489 -1567 1489 -1545
<< nmos >>
rect -229 -281 -29 219
rect 29 -281 229 219
<< ndiff >>
rect -287 207 -229 219
rect -287 -269 -275 207
rect -241 -269 -229 207
rect -287 -281 -229 -269
rect -29 207 29 219
rect -29 -269 -17 207
rect 17 -269 29 207
rect -29 -281 29 -269
rect 229 207 287 219
rect 229 -269 241 207
rect 275 -269 287 207
rect 229 -281 287 -269
<< ndiffc >>
rect -275 -269 -241 207
rect -17 -269 17 207
rect 241 -269 275 207
<< poly >>
rect -229 291 -29 307
rect -229 257 -213 291
rect -45 257 -29 291
rect -229 219 -29 257
rect 29 291 229 307
rect 29 257 45 291
rect 213 257 229 291
rect 29 219 229 257
rect -229 -307 -29 -281
rect 29 -307 229 -281
<< polycont >>
rect -213 257 -45 291
rect 45 257 213 291
<< locali >>
rect -229 257 -213 291
rect -45 257 -29 291
rect 29 257 45 291
rect 213 257 229 291
rect -275 207 -241 223
rect -275 -285 -241 -269
rect -17 207 17 223
rect -17 -285 17 -269
rect 241 207 275 223
rect 241 -285 275 -269
<< viali >>
rect -213 257 -45 291
rect 45 257 213 291
rect -275 -269 -241 207
rect -17 -269 17 207
rect 241 -269 275 207
<< metal1 >>
rect -225 291 -33 297
rect -225 257 -213 291
rect -45 257 -33 291
rect -225 251 -33 257
rect 33 291 225 297
rect 33 257 45 291
rect 213 257 225 291
rect 33 251 225 257
rect -281 207 -235 219
rect -281 -269 -275 207
rect -241 -269 -235 207
rect -281 -281 -235 -269
rect -23 207 23 219
rect -23 -269 -17 207
rect 17 -269 23 207
rect -23 -281 23 -269
rect 235 207 281 219
rect 235 -269 241 207
rect 275 -269 281 207
rect 235 -281 281 -269
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2.5 l 1 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
