magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1454 -1958 1454 1960
<< nwell >>
rect -194 -698 194 664
<< pmos >>
rect -100 -636 100 564
<< pdiff >>
rect -158 552 -100 564
rect -158 -624 -146 552
rect -112 -624 -100 552
rect -158 -636 -100 -624
rect 100 552 158 564
rect 100 -624 112 552
rect 146 -624 158 552
rect 100 -636 158 -624
<< pdiffc >>
rect -146 -624 -112 552
rect 112 -624 146 552
<< poly >>
rect -100 645 100 661
rect -100 611 -84 645
rect 84 611 100 645
rect -100 564 100 611
rect -100 -662 100 -636
<< polycont >>
rect -84 611 84 645
<< locali >>
rect -100 611 -84 645
rect 84 611 100 645
rect -146 552 -112 568
rect -146 -640 -112 -624
rect 112 552 146 568
rect 112 -640 146 -624
<< viali >>
rect -84 611 84 645
rect -146 -624 -112 552
rect 112 -624 146 552
<< metal1 >>
rect -96 645 96 651
rect -96 611 -84 645
rect 84 611 96 645
rect -96 605 96 611
rect -152 552 -106 564
rect -152 -624 -146 552
rect -112 -624 -106 552
rect -152 -636 -106 -624
rect 106 552 152 564
rect 106 -624 112 552
rect 146 -624 152 552
rect 106 -636 152 -624
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 6.0 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
