magic
tech sky130A
timestamp 0
<< checkpaint >>
rect -680 669 680 711
rect -703 667 703 669
rect -709 -683 709 667
rect -703 -685 703 -683
rect -680 -696 680 -685
<< nmos >>
rect -50 -53 50 22
<< ndiff >>
rect -79 16 -50 22
rect -79 -47 -73 16
rect -56 -47 -50 16
rect -79 -53 -50 -47
rect 50 16 79 22
rect 50 -47 56 16
rect 73 -47 79 16
rect 50 -53 79 -47
<< ndiffc >>
rect -73 -47 -56 16
rect 56 -47 73 16
<< poly >>
rect -50 58 50 66
rect -50 41 -42 58
rect 42 41 50 58
rect -50 22 50 41
rect -50 -66 50 -53
<< polycont >>
rect -42 41 42 58
<< locali >>
rect -50 41 -42 58
rect 42 41 50 58
rect -73 16 -56 24
rect -73 -55 -56 -47
rect 56 16 73 24
rect 56 -55 73 -47
<< viali >>
rect -42 41 42 58
rect -73 -47 -56 16
rect 56 -47 73 16
<< metal1 >>
rect -48 58 48 61
rect -48 41 -42 58
rect 42 41 48 58
rect -48 38 48 41
rect -76 16 -53 22
rect -76 -47 -73 16
rect -56 -47 -53 16
rect -76 -53 -53 -47
rect 53 16 76 22
rect 53 -47 56 16
rect 73 -47 76 16
rect 53 -53 76 -47
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.75 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
