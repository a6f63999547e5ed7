magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1429 -1433 1429 1435
<< nwell >>
rect -169 -173 169 139
<< pmos >>
rect -75 -111 75 39
<< pdiff >>
rect -133 27 -75 39
rect -133 -99 -121 27
rect -87 -99 -75 27
rect -133 -111 -75 -99
rect 75 27 133 39
rect 75 -99 87 27
rect 121 -99 133 27
rect 75 -111 133 -99
<< pdiffc >>
rect -121 -99 -87 27
rect 87 -99 121 27
<< poly >>
rect -75 120 75 136
rect -75 86 -59 120
rect 59 86 75 120
rect -75 39 75 86
rect -75 -137 75 -111
<< polycont >>
rect -59 86 59 120
<< locali >>
rect -75 86 -59 120
rect 59 86 75 120
rect -121 27 -87 43
rect -121 -115 -87 -99
rect 87 27 121 43
rect 87 -115 121 -99
<< viali >>
rect -59 86 59 120
rect -121 -99 -87 27
rect 87 -99 121 27
<< metal1 >>
rect -71 120 71 126
rect -71 86 -59 120
rect 59 86 71 120
rect -71 80 71 86
rect -127 27 -81 39
rect -127 -99 -121 27
rect -87 -99 -81 27
rect -127 -111 -81 -99
rect 81 27 127 39
rect 81 -99 87 27
rect 121 -99 127 27
rect 81 -111 127 -99
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.75 l 0.75 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
