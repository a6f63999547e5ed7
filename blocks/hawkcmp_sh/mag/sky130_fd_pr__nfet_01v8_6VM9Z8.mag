magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1660 1417 1660 1448
rect -2947 1333 2947 1417
rect -2993 1329 2993 1333
rect -3005 -1391 3005 1329
rect -2993 -1395 2993 -1391
rect -2947 -1417 2947 -1395
<< nmos >>
rect -1687 -131 -887 69
rect -829 -131 -29 69
rect 29 -131 829 69
rect 887 -131 1687 69
<< ndiff >>
rect -1745 57 -1687 69
rect -1745 -119 -1733 57
rect -1699 -119 -1687 57
rect -1745 -131 -1687 -119
rect -887 57 -829 69
rect -887 -119 -875 57
rect -841 -119 -829 57
rect -887 -131 -829 -119
rect -29 57 29 69
rect -29 -119 -17 57
rect 17 -119 29 57
rect -29 -131 29 -119
rect 829 57 887 69
rect 829 -119 841 57
rect 875 -119 887 57
rect 829 -131 887 -119
rect 1687 57 1745 69
rect 1687 -119 1699 57
rect 1733 -119 1745 57
rect 1687 -131 1745 -119
<< ndiffc >>
rect -1733 -119 -1699 57
rect -875 -119 -841 57
rect -17 -119 17 57
rect 841 -119 875 57
rect 1699 -119 1733 57
<< poly >>
rect -1687 141 -887 157
rect -1687 107 -1671 141
rect -903 107 -887 141
rect -1687 69 -887 107
rect -829 141 -29 157
rect -829 107 -813 141
rect -45 107 -29 141
rect -829 69 -29 107
rect 29 141 829 157
rect 29 107 45 141
rect 813 107 829 141
rect 29 69 829 107
rect 887 141 1687 157
rect 887 107 903 141
rect 1671 107 1687 141
rect 887 69 1687 107
rect -1687 -157 -887 -131
rect -829 -157 -29 -131
rect 29 -157 829 -131
rect 887 -157 1687 -131
<< polycont >>
rect -1671 107 -903 141
rect -813 107 -45 141
rect 45 107 813 141
rect 903 107 1671 141
<< locali >>
rect -1687 107 -1671 141
rect -903 107 -887 141
rect -829 107 -813 141
rect -45 107 -29 141
rect 29 107 45 141
rect 813 107 829 141
rect 887 107 903 141
rect 1671 107 1687 141
rect -1733 57 -1699 73
rect -1733 -135 -1699 -119
rect -875 57 -841 73
rect -875 -135 -841 -119
rect -17 57 17 73
rect -17 -135 17 -119
rect 841 57 875 73
rect 841 -135 875 -119
rect 1699 57 1733 73
rect 1699 -135 1733 -119
<< viali >>
rect -1671 107 -903 141
rect -813 107 -45 141
rect 45 107 813 141
rect 903 107 1671 141
rect -1733 -119 -1699 57
rect -875 -119 -841 57
rect -17 -119 17 57
rect 841 -119 875 57
rect 1699 -119 1733 57
<< metal1 >>
rect -1683 141 -891 147
rect -1683 107 -1671 141
rect -903 107 -891 141
rect -1683 101 -891 107
rect -825 141 -33 147
rect -825 107 -813 141
rect -45 107 -33 141
rect -825 101 -33 107
rect 33 141 825 147
rect 33 107 45 141
rect 813 107 825 141
rect 33 101 825 107
rect 891 141 1683 147
rect 891 107 903 141
rect 1671 107 1683 141
rect 891 101 1683 107
rect -1739 57 -1693 69
rect -1739 -119 -1733 57
rect -1699 -119 -1693 57
rect -1739 -131 -1693 -119
rect -881 57 -835 69
rect -881 -119 -875 57
rect -841 -119 -835 57
rect -881 -131 -835 -119
rect -23 57 23 69
rect -23 -119 -17 57
rect 17 -119 23 57
rect -23 -131 23 -119
rect 835 57 881 69
rect 835 -119 841 57
rect 875 -119 881 57
rect 835 -131 881 -119
rect 1693 57 1739 69
rect 1693 -119 1699 57
rect 1733 -119 1739 57
rect 1693 -131 1739 -119
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 1.0 l 4 m 1 nf 4 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
