magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1310 2064 1310 2148
rect -1356 2060 1356 2064
rect -1368 -2091 1368 2060
rect -1356 -2095 1356 -2091
rect -1310 -2117 1310 -2095
<< nmos >>
rect -50 -831 50 769
<< ndiff >>
rect -108 757 -50 769
rect -108 -819 -96 757
rect -62 -819 -50 757
rect -108 -831 -50 -819
rect 50 757 108 769
rect 50 -819 62 757
rect 96 -819 108 757
rect 50 -831 108 -819
<< ndiffc >>
rect -96 -819 -62 757
rect 62 -819 96 757
<< poly >>
rect -50 841 50 857
rect -50 807 -34 841
rect 34 807 50 841
rect -50 769 50 807
rect -50 -857 50 -831
<< polycont >>
rect -34 807 34 841
<< locali >>
rect -50 807 -34 841
rect 34 807 50 841
rect -96 757 -62 773
rect -96 -835 -62 -819
rect 62 757 96 773
rect 62 -835 96 -819
<< viali >>
rect -34 807 34 841
rect -96 -819 -62 757
rect 62 -819 96 757
<< metal1 >>
rect -46 841 46 847
rect -46 807 -34 841
rect 34 807 46 841
rect -46 801 46 807
rect -102 757 -56 769
rect -102 -819 -96 757
rect -62 -819 -56 757
rect -102 -831 -56 -819
rect 56 757 102 769
rect 56 -819 62 757
rect 96 -819 102 757
rect 56 -831 102 -819
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 8.0 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
