magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -3354 -1400 3354 1402
<< nwell >>
rect -2094 -140 2094 106
<< pmos >>
rect -2000 -78 2000 6
<< pdiff >>
rect -2058 -6 -2000 6
rect -2058 -66 -2046 -6
rect -2012 -66 -2000 -6
rect -2058 -78 -2000 -66
rect 2000 -6 2058 6
rect 2000 -66 2012 -6
rect 2046 -66 2058 -6
rect 2000 -78 2058 -66
<< pdiffc >>
rect -2046 -66 -2012 -6
rect 2012 -66 2046 -6
<< poly >>
rect -2000 87 2000 103
rect -2000 53 -1984 87
rect 1984 53 2000 87
rect -2000 6 2000 53
rect -2000 -104 2000 -78
<< polycont >>
rect -1984 53 1984 87
<< locali >>
rect -2000 53 -1984 87
rect 1984 53 2000 87
rect -2046 -6 -2012 10
rect -2046 -82 -2012 -66
rect 2012 -6 2046 10
rect 2012 -82 2046 -66
<< viali >>
rect -1984 53 1984 87
<< metal1 >>
rect -1996 87 1996 93
rect -1996 53 -1984 87
rect 1984 53 1996 87
rect -1996 47 1996 53
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.42 l 20 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 0 viadrn 0 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
