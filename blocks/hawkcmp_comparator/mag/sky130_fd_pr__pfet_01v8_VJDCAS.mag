magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1424 -1433 1424 1435
<< nwell >>
rect -164 -173 164 139
<< pmos >>
rect -70 -111 70 39
<< pdiff >>
rect -128 27 -70 39
rect -128 -99 -116 27
rect -82 -99 -70 27
rect -128 -111 -70 -99
rect 70 27 128 39
rect 70 -99 82 27
rect 116 -99 128 27
rect 70 -111 128 -99
<< pdiffc >>
rect -116 -99 -82 27
rect 82 -99 116 27
<< poly >>
rect -70 120 70 136
rect -70 86 -54 120
rect 54 86 70 120
rect -70 39 70 86
rect -70 -137 70 -111
<< polycont >>
rect -54 86 54 120
<< locali >>
rect -70 86 -54 120
rect 54 86 70 120
rect -116 27 -82 43
rect -116 -115 -82 -99
rect 82 27 116 43
rect 82 -115 116 -99
<< viali >>
rect -54 86 54 120
rect -116 -99 -82 27
rect 82 -99 116 27
<< metal1 >>
rect -66 120 66 126
rect -66 86 -54 120
rect 54 86 66 120
rect -66 80 66 86
rect -122 27 -76 39
rect -122 -99 -116 27
rect -82 -99 -76 27
rect -122 -111 -76 -99
rect 76 27 122 39
rect 76 -99 82 27
rect 116 -99 122 27
rect 76 -111 122 -99
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.75 l 0.7 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
