magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1504 -1508 1504 1510
<< nwell >>
rect -244 -248 244 214
<< pmos >>
rect -150 -186 150 114
<< pdiff >>
rect -208 102 -150 114
rect -208 -174 -196 102
rect -162 -174 -150 102
rect -208 -186 -150 -174
rect 150 102 208 114
rect 150 -174 162 102
rect 196 -174 208 102
rect 150 -186 208 -174
<< pdiffc >>
rect -196 -174 -162 102
rect 162 -174 196 102
<< poly >>
rect -150 195 150 211
rect -150 161 -134 195
rect 134 161 150 195
rect -150 114 150 161
rect -150 -212 150 -186
<< polycont >>
rect -134 161 134 195
<< locali >>
rect -150 161 -134 195
rect 134 161 150 195
rect -196 102 -162 118
rect -196 -190 -162 -174
rect 162 102 196 118
rect 162 -190 196 -174
<< viali >>
rect -134 161 134 195
rect -196 -174 -162 102
rect 162 -174 196 102
<< metal1 >>
rect -146 195 146 201
rect -146 161 -134 195
rect 134 161 146 195
rect -146 155 146 161
rect -202 102 -156 114
rect -202 -174 -196 102
rect -162 -174 -156 102
rect -202 -186 -156 -174
rect 156 102 202 114
rect 156 -174 162 102
rect 196 -174 202 102
rect 156 -186 202 -174
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 1.5 l 1.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
