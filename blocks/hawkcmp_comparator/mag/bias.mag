magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -3095 4365 695 6176
rect -3095 4345 2912 4365
rect -3095 3338 3372 4345
rect -3260 -1640 3372 3338
<< nwell >>
rect -200 1918 416 2918
<< psubdiff >>
rect -60 57 1232 100
rect -60 23 -20 57
rect 1192 23 1232 57
rect -60 -20 1232 23
<< nsubdiff >>
rect -60 2055 276 2098
rect -60 2021 -20 2055
rect 236 2021 276 2055
rect -60 1978 276 2021
<< psubdiffcont >>
rect -20 23 1192 57
<< nsubdiffcont >>
rect -20 2021 236 2055
<< locali >>
rect -40 2055 256 2072
rect -40 2021 -20 2055
rect 236 2021 256 2055
rect -40 2004 256 2021
rect -40 57 1212 74
rect -40 23 -20 57
rect 1192 23 1212 57
rect -40 6 1212 23
<< viali >>
rect -20 2021 236 2055
rect -20 23 1192 57
<< metal1 >>
rect -1825 4489 -1375 4569
rect -1025 4489 -575 4569
rect 68 3091 148 3105
rect 68 3065 82 3091
rect 62 3039 82 3065
rect 134 3065 148 3091
rect 1572 3091 1652 3105
rect 134 3039 154 3065
rect 62 2895 154 3039
rect 1572 3039 1586 3091
rect 1638 3039 1652 3091
rect 6 2078 52 2418
rect 164 2298 210 2418
rect 164 2284 244 2298
rect 164 2232 178 2284
rect 230 2232 244 2284
rect 164 2218 244 2232
rect 1572 2284 1652 3039
rect 1572 2232 1586 2284
rect 1638 2232 1652 2284
rect -40 2064 256 2078
rect -40 2055 20 2064
rect 216 2055 256 2064
rect -40 2021 -20 2055
rect 236 2021 256 2055
rect -40 2012 20 2021
rect 216 2012 256 2021
rect -40 1998 256 2012
rect 218 1664 298 1678
rect 218 1638 232 1664
rect 62 1612 232 1638
rect 284 1638 298 1664
rect 874 1664 954 1678
rect 874 1638 888 1664
rect 284 1612 454 1638
rect 62 1468 454 1612
rect 718 1612 888 1638
rect 940 1638 954 1664
rect 1372 1664 1452 1678
rect 940 1612 1110 1638
rect 718 1468 1110 1612
rect 1372 1612 1386 1664
rect 1438 1612 1452 1664
rect -1840 -134 -1760 511
rect -1425 90 -975 170
rect -1840 -186 -1826 -134
rect -1774 -186 -1760 -134
rect -1840 -200 -1760 -186
rect -640 -314 -560 511
rect 6 80 52 600
rect 464 480 510 600
rect 464 466 544 480
rect 464 414 478 466
rect 530 414 544 466
rect 464 400 544 414
rect 662 80 708 600
rect 1120 300 1166 600
rect 1372 466 1452 1612
rect 1372 414 1386 466
rect 1438 414 1452 466
rect 1120 286 1200 300
rect 1120 234 1134 286
rect 1186 234 1200 286
rect 1120 220 1200 234
rect -40 66 1212 80
rect -40 57 20 66
rect 260 57 1212 66
rect -40 23 -20 57
rect 1192 23 1212 57
rect -40 14 20 23
rect 260 14 1212 23
rect -40 0 1212 14
rect 1372 -134 1452 414
rect 1572 286 1652 2232
rect 1572 234 1586 286
rect 1638 234 1652 286
rect 1572 220 1652 234
rect 1772 2064 1852 2078
rect 1772 2012 1786 2064
rect 1838 2012 1852 2064
rect 1372 -186 1386 -134
rect 1438 -186 1452 -134
rect 1372 -200 1452 -186
rect -640 -366 -626 -314
rect -574 -366 -560 -314
rect -640 -380 -560 -366
rect 1772 -314 1852 2012
rect 1772 -366 1786 -314
rect 1838 -366 1852 -314
rect 1772 -380 1852 -366
<< via1 >>
rect 82 3039 134 3091
rect 1586 3039 1638 3091
rect 178 2232 230 2284
rect 1586 2232 1638 2284
rect 20 2055 216 2064
rect 20 2021 216 2055
rect 20 2012 216 2021
rect 232 1612 284 1664
rect 888 1612 940 1664
rect 1386 1612 1438 1664
rect -1826 -186 -1774 -134
rect 478 414 530 466
rect 1386 414 1438 466
rect 1134 234 1186 286
rect 20 57 260 66
rect 20 23 260 57
rect 20 14 260 23
rect 1586 234 1638 286
rect 1786 2012 1838 2064
rect 1386 -186 1438 -134
rect -626 -366 -574 -314
rect 1786 -366 1838 -314
<< metal2 >>
rect 68 3091 148 3105
rect 68 3085 82 3091
rect 42 3045 82 3085
rect 68 3039 82 3045
rect 134 3085 148 3091
rect 1572 3091 1652 3105
rect 1572 3085 1586 3091
rect 134 3045 1586 3085
rect 134 3039 148 3045
rect 68 3025 148 3039
rect 1572 3039 1586 3045
rect 1638 3085 1652 3091
rect 1638 3045 2112 3085
rect 1638 3039 1652 3045
rect 1572 3025 1652 3039
rect 164 2284 244 2298
rect 164 2278 178 2284
rect 144 2238 178 2278
rect 164 2232 178 2238
rect 230 2278 244 2284
rect 1572 2284 1652 2298
rect 1572 2278 1586 2284
rect 230 2238 1586 2278
rect 230 2232 244 2238
rect 164 2218 244 2232
rect 1572 2232 1586 2238
rect 1638 2278 1652 2284
rect 1638 2238 2112 2278
rect 1638 2232 1652 2238
rect 1572 2218 1652 2232
rect -2000 2064 2112 2078
rect -2000 2012 20 2064
rect 216 2012 1786 2064
rect 1838 2012 2112 2064
rect -2000 1998 2112 2012
rect 218 1664 298 1678
rect 218 1658 232 1664
rect 42 1618 232 1658
rect 218 1612 232 1618
rect 284 1658 298 1664
rect 874 1664 954 1678
rect 874 1658 888 1664
rect 284 1618 888 1658
rect 284 1612 298 1618
rect 218 1598 298 1612
rect 874 1612 888 1618
rect 940 1658 954 1664
rect 1372 1664 1452 1678
rect 1372 1658 1386 1664
rect 940 1618 1386 1658
rect 940 1612 954 1618
rect 874 1598 954 1612
rect 1372 1612 1386 1618
rect 1438 1658 1452 1664
rect 1438 1618 2112 1658
rect 1438 1612 1452 1618
rect 1372 1598 1452 1612
rect 464 466 544 480
rect 464 460 478 466
rect 444 420 478 460
rect 464 414 478 420
rect 530 460 544 466
rect 1372 466 1452 480
rect 1372 460 1386 466
rect 530 420 1386 460
rect 530 414 544 420
rect 464 400 544 414
rect 1372 414 1386 420
rect 1438 460 1452 466
rect 1438 420 2112 460
rect 1438 414 1452 420
rect 1372 400 1452 414
rect 1120 286 1200 300
rect 1120 280 1134 286
rect 1100 240 1134 280
rect 1120 234 1134 240
rect 1186 280 1200 286
rect 1572 286 1652 300
rect 1572 280 1586 286
rect 1186 240 1586 280
rect 1186 234 1200 240
rect 1120 220 1200 234
rect 1572 234 1586 240
rect 1638 280 1652 286
rect 1638 240 2112 280
rect 1638 234 1652 240
rect 1572 220 1652 234
rect -2000 66 2112 80
rect -2000 14 20 66
rect 260 14 2112 66
rect -2000 0 2112 14
rect -2000 -134 2112 -120
rect -2000 -186 -1826 -134
rect -1774 -186 1386 -134
rect 1438 -186 2112 -134
rect -2000 -200 2112 -186
rect -2000 -314 2112 -300
rect -2000 -366 -626 -314
rect -574 -366 1786 -314
rect 1838 -366 2112 -314
rect -2000 -380 2112 -366
use sky130_fd_pr__res_xhigh_po_0p35_LCLRN7  R1_0
timestamp 0
transform 1 0 -1800 0 1 2500
box -35 -2416 35 2416
use sky130_fd_pr__res_xhigh_po_0p35_LCLRN7  R1_1
timestamp 0
transform 1 0 -1400 0 1 2500
box -35 -2416 35 2416
use sky130_fd_pr__res_xhigh_po_0p35_LCLRN7  R1_2
timestamp 0
transform 1 0 -1000 0 1 2500
box -35 -2416 35 2416
use sky130_fd_pr__res_xhigh_po_0p35_LCLRN7  R1_3
timestamp 0
transform 1 0 -600 0 1 2500
box -35 -2416 35 2416
use sky130_fd_pr__nfet_01v8_AUYX3U  XMNB_1
timestamp 0
transform 1 0 258 0 1 1031
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_AUYX3U  XMNPB_1
timestamp 0
transform 1 0 914 0 1 1031
box -258 -457 258 457
use sky130_fd_pr__pfet_01v8_JFL8K5  XMPB_1
timestamp 0
transform 1 0 108 0 1 2654
box -144 -298 144 264
<< labels >>
flabel metal2 2032 1998 2112 2078 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 2032 0 2112 80 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 2032 420 2112 460 0 FreeSans 320 0 0 0 nb
port 3 nsew
flabel metal2 2032 240 2112 280 0 FreeSans 320 0 0 0 pb
port 4 nsew
<< properties >>
string hk_ports vdd 10.190000000000001 vss 0.2 nb 2.1999999999999997 pb 1.3
string hk_res 4 x 20.0
string hk_xb 10.56
<< end >>
