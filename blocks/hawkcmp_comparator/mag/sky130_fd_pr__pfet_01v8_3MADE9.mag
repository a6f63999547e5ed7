magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1504 -1458 1504 1460
<< nwell >>
rect -244 -198 244 164
<< pmos >>
rect -150 -136 150 64
<< pdiff >>
rect -208 52 -150 64
rect -208 -124 -196 52
rect -162 -124 -150 52
rect -208 -136 -150 -124
rect 150 52 208 64
rect 150 -124 162 52
rect 196 -124 208 52
rect 150 -136 208 -124
<< pdiffc >>
rect -196 -124 -162 52
rect 162 -124 196 52
<< poly >>
rect -150 145 150 161
rect -150 111 -134 145
rect 134 111 150 145
rect -150 64 150 111
rect -150 -162 150 -136
<< polycont >>
rect -134 111 134 145
<< locali >>
rect -150 111 -134 145
rect 134 111 150 145
rect -196 52 -162 68
rect -196 -140 -162 -124
rect 162 52 196 68
rect 162 -140 196 -124
<< viali >>
rect -134 111 134 145
rect -196 -124 -162 52
rect 162 -124 196 52
<< metal1 >>
rect -146 145 146 151
rect -146 111 -134 145
rect 134 111 146 145
rect -146 105 146 111
rect -202 52 -156 64
rect -202 -124 -196 52
rect -162 -124 -156 52
rect -202 -136 -156 -124
rect 156 52 202 64
rect 156 -124 162 52
rect 196 -124 202 52
rect 156 -136 202 -124
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 1.0 l 1.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
