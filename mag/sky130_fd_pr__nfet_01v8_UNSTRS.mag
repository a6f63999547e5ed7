magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1460 1864 1460 1948
rect -1506 1860 1506 1864
rect -1518 -1891 1518 1860
rect -1506 -1895 1506 -1891
rect -1460 -1917 1460 -1895
<< nmos >>
rect -200 -631 200 569
<< ndiff >>
rect -258 557 -200 569
rect -258 -619 -246 557
rect -212 -619 -200 557
rect -258 -631 -200 -619
rect 200 557 258 569
rect 200 -619 212 557
rect 246 -619 258 557
rect 200 -631 258 -619
<< ndiffc >>
rect -246 -619 -212 557
rect 212 -619 246 557
<< poly >>
rect -200 641 200 657
rect -200 607 -184 641
rect 184 607 200 641
rect -200 569 200 607
rect -200 -657 200 -631
<< polycont >>
rect -184 607 184 641
<< locali >>
rect -200 607 -184 641
rect 184 607 200 641
rect -246 557 -212 573
rect -246 -635 -212 -619
rect 212 557 246 573
rect 212 -635 246 -619
<< viali >>
rect -184 607 184 641
rect -246 -619 -212 557
rect 212 -619 246 557
<< metal1 >>
rect -196 641 196 647
rect -196 607 -184 641
rect 184 607 196 641
rect -196 601 196 607
rect -252 557 -206 569
rect -252 -619 -246 557
rect -212 -619 -206 557
rect -252 -631 -206 -619
rect 206 557 252 569
rect 206 -619 212 557
rect 246 -619 252 557
rect 206 -631 252 -619
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 6.0 l 2 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
