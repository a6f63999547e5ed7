magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1660 1364 1660 1448
rect -1706 1360 1706 1364
rect -1718 -1391 1718 1360
rect -1706 -1395 1706 -1391
rect -1660 -1417 1660 -1395
<< nmos >>
rect -400 -131 400 69
<< ndiff >>
rect -458 57 -400 69
rect -458 -119 -446 57
rect -412 -119 -400 57
rect -458 -131 -400 -119
rect 400 57 458 69
rect 400 -119 412 57
rect 446 -119 458 57
rect 400 -131 458 -119
<< ndiffc >>
rect -446 -119 -412 57
rect 412 -119 446 57
<< poly >>
rect -400 141 400 157
rect -400 107 -384 141
rect 384 107 400 141
rect -400 69 400 107
rect -400 -157 400 -131
<< polycont >>
rect -384 107 384 141
<< locali >>
rect -400 107 -384 141
rect 384 107 400 141
rect -446 57 -412 73
rect -446 -135 -412 -119
rect 412 57 446 73
rect 412 -135 446 -119
<< viali >>
rect -384 107 384 141
rect -446 -119 -412 57
rect 412 -119 446 57
<< metal1 >>
rect -396 141 396 147
rect -396 107 -384 141
rect 384 107 396 141
rect -396 101 396 107
rect -452 57 -406 69
rect -452 -119 -446 57
rect -412 -119 -406 57
rect -452 -131 -406 -119
rect 406 57 452 69
rect 406 -119 412 57
rect 446 -119 452 57
rect 406 -131 452 -119
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 1.0 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
