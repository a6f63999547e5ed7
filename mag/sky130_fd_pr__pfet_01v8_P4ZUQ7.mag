magic
tech sky130A
magscale 1 2
timestamp 1797390064
<< checkpaint >>
rect -1454 -1558 1454 1560
<< nwell >>
rect -194 -298 194 264
<< pmos >>
rect -100 -236 100 164
<< pdiff >>
rect -158 152 -100 164
rect -158 -224 -146 152
rect -112 -224 -100 152
rect -158 -236 -100 -224
rect 100 152 158 164
rect 100 -224 112 152
rect 146 -224 158 152
rect 100 -236 158 -224
<< pdiffc >>
rect -146 -224 -112 152
rect 112 -224 146 152
<< poly >>
rect -100 245 100 261
rect -100 211 -84 245
rect 84 211 100 245
rect -100 164 100 211
rect -100 -262 100 -236
<< polycont >>
rect -84 211 84 245
<< locali >>
rect -100 211 -84 245
rect 84 211 100 245
rect -146 152 -112 168
rect -146 -240 -112 -224
rect 112 152 146 168
rect 112 -240 146 -224
<< viali >>
rect -84 211 84 245
rect -146 -224 -112 152
rect 112 -224 146 152
<< metal1 >>
rect -96 245 96 251
rect -96 211 -84 245
rect 84 211 96 245
rect -96 205 96 211
rect -152 152 -106 164
rect -152 -224 -146 152
rect -112 -224 -106 152
rect -152 -236 -106 -224
rect 106 152 152 164
rect 106 -224 112 152
rect 146 -224 152 152
rect 106 -236 152 -224
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 2.0 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
