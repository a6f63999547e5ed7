magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1310 2164 1310 2248
rect -1356 2160 1356 2164
rect -1368 -2191 1368 2160
rect -1356 -2195 1356 -2191
rect -1310 -2217 1310 -2195
<< nmos >>
rect -50 -931 50 869
<< ndiff >>
rect -108 857 -50 869
rect -108 -919 -96 857
rect -62 -919 -50 857
rect -108 -931 -50 -919
rect 50 857 108 869
rect 50 -919 62 857
rect 96 -919 108 857
rect 50 -931 108 -919
<< ndiffc >>
rect -96 -919 -62 857
rect 62 -919 96 857
<< poly >>
rect -50 941 50 957
rect -50 907 -34 941
rect 34 907 50 941
rect -50 869 50 907
rect -50 -957 50 -931
<< polycont >>
rect -34 907 34 941
<< locali >>
rect -50 907 -34 941
rect 34 907 50 941
rect -96 857 -62 873
rect -96 -935 -62 -919
rect 62 857 96 873
rect 62 -935 96 -919
<< viali >>
rect -34 907 34 941
<< metal1 >>
rect -46 941 46 947
rect -46 907 -34 941
rect 34 907 46 941
rect -46 901 46 907
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 9.0 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
