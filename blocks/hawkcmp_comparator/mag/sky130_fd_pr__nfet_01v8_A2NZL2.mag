magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1293 2164 1293 2248
rect -1324 2160 1324 2164
rect -1336 -2191 1336 2160
rect -1324 -2195 1324 -2191
rect -1278 -2217 1278 -2195
<< nmos >>
rect -18 -931 18 869
<< ndiff >>
rect -76 857 -18 869
rect -76 -919 -64 857
rect -30 -919 -18 857
rect -76 -931 -18 -919
rect 18 857 76 869
rect 18 -919 30 857
rect 64 -919 76 857
rect 18 -931 76 -919
<< ndiffc >>
rect -64 -919 -30 857
rect 30 -919 64 857
<< poly >>
rect -33 941 33 957
rect -33 907 -17 941
rect 17 907 33 941
rect -33 891 33 907
rect -18 869 18 891
rect -18 -957 18 -931
<< polycont >>
rect -17 907 17 941
<< locali >>
rect -33 907 -17 941
rect 17 907 33 941
rect -64 857 -30 873
rect -64 -935 -30 -919
rect 30 857 64 873
rect 30 -935 64 -919
<< viali >>
rect -17 907 17 941
<< metal1 >>
rect -29 941 29 947
rect -29 907 -17 941
rect 17 907 29 941
rect -29 901 29 907
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 9.0 l 0.18 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 0 viadrn 0 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
