magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1460 1964 1460 2048
rect -1506 1960 1506 1964
rect -1518 -1991 1518 1960
rect -1506 -1995 1506 -1991
rect -1460 -2017 1460 -1995
<< nmos >>
rect -200 -731 200 669
<< ndiff >>
rect -258 657 -200 669
rect -258 -719 -246 657
rect -212 -719 -200 657
rect -258 -731 -200 -719
rect 200 657 258 669
rect 200 -719 212 657
rect 246 -719 258 657
rect 200 -731 258 -719
<< ndiffc >>
rect -246 -719 -212 657
rect 212 -719 246 657
<< poly >>
rect -200 741 200 757
rect -200 707 -184 741
rect 184 707 200 741
rect -200 669 200 707
rect -200 -757 200 -731
<< polycont >>
rect -184 707 184 741
<< locali >>
rect -200 707 -184 741
rect 184 707 200 741
rect -246 657 -212 673
rect -246 -735 -212 -719
rect 212 657 246 673
rect 212 -735 246 -719
<< viali >>
rect -184 707 184 741
rect -246 -719 -212 657
rect 212 -719 246 657
<< metal1 >>
rect -196 741 196 747
rect -196 707 -184 741
rect 184 707 196 741
rect -196 701 196 707
rect -252 657 -206 669
rect -252 -719 -246 657
rect -212 -719 -206 657
rect -252 -731 -206 -719
rect 206 657 252 669
rect 206 -719 212 657
rect 246 -719 252 657
rect 206 -731 252 -719
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 7.0 l 2 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
