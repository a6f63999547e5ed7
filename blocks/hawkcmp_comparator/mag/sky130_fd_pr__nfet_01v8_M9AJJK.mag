magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1293 1864 1293 1948
rect -1326 1860 1326 1864
rect -1338 -1891 1338 1860
rect -1326 -1895 1326 -1891
rect -1280 -1917 1280 -1895
<< nmos >>
rect -20 -631 20 569
<< ndiff >>
rect -78 557 -20 569
rect -78 -619 -66 557
rect -32 -619 -20 557
rect -78 -631 -20 -619
rect 20 557 78 569
rect 20 -619 32 557
rect 66 -619 78 557
rect 20 -631 78 -619
<< ndiffc >>
rect -66 -619 -32 557
rect 32 -619 66 557
<< poly >>
rect -33 641 33 657
rect -33 607 -17 641
rect 17 607 33 641
rect -33 591 33 607
rect -20 569 20 591
rect -20 -657 20 -631
<< polycont >>
rect -17 607 17 641
<< locali >>
rect -33 607 -17 641
rect 17 607 33 641
rect -66 557 -32 573
rect -66 -635 -32 -619
rect 32 557 66 573
rect 32 -635 66 -619
<< viali >>
rect -17 607 17 641
rect -66 -619 -32 557
rect 32 -619 66 557
<< metal1 >>
rect -29 641 29 647
rect -29 607 -17 641
rect 17 607 29 641
rect -29 601 29 607
rect -72 557 -26 569
rect -72 -619 -66 557
rect -32 -619 -26 557
rect -72 -631 -26 -619
rect 26 557 72 569
rect 26 -619 32 557
rect 66 -619 72 557
rect 26 -631 72 -619
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 6.0 l 0.2 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
