magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1660 1564 1660 1648
rect -1706 1560 1706 1564
rect -1718 -1591 1718 1560
rect -1706 -1595 1706 -1591
rect -1660 -1617 1660 -1595
<< nmos >>
rect -400 -331 400 269
<< ndiff >>
rect -458 257 -400 269
rect -458 -319 -446 257
rect -412 -319 -400 257
rect -458 -331 -400 -319
rect 400 257 458 269
rect 400 -319 412 257
rect 446 -319 458 257
rect 400 -331 458 -319
<< ndiffc >>
rect -446 -319 -412 257
rect 412 -319 446 257
<< poly >>
rect -400 341 400 357
rect -400 307 -384 341
rect 384 307 400 341
rect -400 269 400 307
rect -400 -357 400 -331
<< polycont >>
rect -384 307 384 341
<< locali >>
rect -400 307 -384 341
rect 384 307 400 341
rect -446 257 -412 273
rect -446 -335 -412 -319
rect 412 257 446 273
rect 412 -335 446 -319
<< viali >>
rect -384 307 384 341
rect -446 -319 -412 257
rect 412 -319 446 257
<< metal1 >>
rect -396 341 396 347
rect -396 307 -384 341
rect 384 307 396 341
rect -396 301 396 307
rect -452 257 -406 269
rect -452 -319 -446 257
rect -412 -319 -406 257
rect -452 -331 -406 -319
rect 406 257 452 269
rect 406 -319 412 257
rect 446 -319 452 257
rect 406 -331 452 -319
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 3.0 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
