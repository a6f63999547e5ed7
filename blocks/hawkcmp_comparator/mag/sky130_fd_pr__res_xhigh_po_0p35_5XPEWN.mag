magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1295 -2343 1295 2343
<< xpolycontact >>
rect -35 651 35 1083
rect -35 -1083 35 -651
<< xpolyres >>
rect -35 -651 35 651
<< viali >>
rect -19 668 19 1065
rect -19 -1065 19 -668
<< metal1 >>
rect -25 1065 25 1077
rect -25 668 -19 1065
rect 19 668 25 1065
rect -25 656 25 668
rect -25 -668 25 -656
rect -25 -1065 -19 -668
rect 19 -1065 25 -668
rect -25 -1077 25 -1065
<< properties >>
string gencell sky130_fd_pr__res_xhigh_po_0p35
string library sky130
string parameters w 0.35 l 6.665 m 1 nx 1 wmin 0.350 lmin 0.50 class resistor rho 2000 val 39.161k dummy 0 dw 0.0 term 188.2 sterm 0.0 caplen 0 wmax 0.350 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_xhigh_po_0p35  sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41  sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73} snake 0 full_metal 1 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
