magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2046 -1900 2192 1900
<< metal3 >>
rect -786 612 786 640
rect -786 -612 702 612
rect 766 -612 786 612
rect -786 -640 786 -612
<< via3 >>
rect 702 -612 766 612
<< mimcap >>
rect -746 560 454 600
rect -746 -560 -706 560
rect 414 -560 454 560
rect -746 -600 454 -560
<< mimcapcontact >>
rect -706 -560 414 560
<< metal4 >>
rect 686 612 782 628
rect -707 560 415 561
rect -707 -560 -706 560
rect 414 -560 415 560
rect -707 -561 415 -560
rect 686 -612 702 612
rect 766 -612 782 612
rect 686 -628 782 -612
<< properties >>
string FIXED_BBOX -786 -640 494 640
string gencell sky130_fd_pr__cap_mim_m3_1
string library sky130
string parameters w 6 l 6 val 76.56 carea 2.00 cperi 0.19 class capacitor nx 1 ny 1 dummy 0 square 0 lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0 dc 0 bconnect 1 tconnect 1 ccov 100
<< end >>
