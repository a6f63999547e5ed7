magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1404 -1433 1404 1435
<< nwell >>
rect -144 -173 144 139
<< pmos >>
rect -50 -111 50 39
<< pdiff >>
rect -108 27 -50 39
rect -108 -99 -96 27
rect -62 -99 -50 27
rect -108 -111 -50 -99
rect 50 27 108 39
rect 50 -99 62 27
rect 96 -99 108 27
rect 50 -111 108 -99
<< pdiffc >>
rect -96 -99 -62 27
rect 62 -99 96 27
<< poly >>
rect -50 120 50 136
rect -50 86 -34 120
rect 34 86 50 120
rect -50 39 50 86
rect -50 -137 50 -111
<< polycont >>
rect -34 86 34 120
<< locali >>
rect -50 86 -34 120
rect 34 86 50 120
rect -96 27 -62 43
rect -96 -115 -62 -99
rect 62 27 96 43
rect 62 -115 96 -99
<< viali >>
rect -34 86 34 120
rect -96 -99 -62 27
rect 62 -99 96 27
<< metal1 >>
rect -46 120 46 126
rect -46 86 -34 120
rect 34 86 46 120
rect -46 80 46 86
rect -102 27 -56 39
rect -102 -99 -96 27
rect -62 -99 -56 27
rect -102 -111 -56 -99
rect 56 27 102 39
rect 56 -99 62 27
rect 96 -99 102 27
rect 56 -111 102 -99
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.75 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
