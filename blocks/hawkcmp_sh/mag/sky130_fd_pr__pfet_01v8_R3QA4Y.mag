magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2354 -1400 2354 1402
<< nwell >>
rect -1094 -140 1094 106
<< pmos >>
rect -1000 -78 1000 6
<< pdiff >>
rect -1058 -6 -1000 6
rect -1058 -66 -1046 -6
rect -1012 -66 -1000 -6
rect -1058 -78 -1000 -66
rect 1000 -6 1058 6
rect 1000 -66 1012 -6
rect 1046 -66 1058 -6
rect 1000 -78 1058 -66
<< pdiffc >>
rect -1046 -66 -1012 -6
rect 1012 -66 1046 -6
<< poly >>
rect -1000 87 1000 103
rect -1000 53 -984 87
rect 984 53 1000 87
rect -1000 6 1000 53
rect -1000 -104 1000 -78
<< polycont >>
rect -984 53 984 87
<< locali >>
rect -1000 53 -984 87
rect 984 53 1000 87
rect -1046 -6 -1012 10
rect -1046 -82 -1012 -66
rect 1012 -6 1046 10
rect 1012 -82 1046 -66
<< viali >>
rect -984 53 984 87
rect -1046 -66 -1012 -6
rect 1012 -66 1046 -6
<< metal1 >>
rect -996 87 996 93
rect -996 53 -984 87
rect 984 53 996 87
rect -996 47 996 53
rect -1052 -6 -1006 6
rect -1052 -66 -1046 -6
rect -1012 -66 -1006 -6
rect -1052 -78 -1006 -66
rect 1006 -6 1052 6
rect 1006 -66 1012 -6
rect 1046 -66 1052 -6
rect 1006 -78 1052 -66
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.42 l 10 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
