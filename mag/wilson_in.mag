magic
tech sky130A
magscale 1 2
timestamp 1797389277
<< checkpaint >>
rect -1620 4796 6812 5036
rect -1620 -1820 6992 4796
rect -1620 -2060 6812 -1820
<< psubdiff >>
rect -360 3736 5552 3776
rect -360 3733 -317 3736
rect -283 3733 5475 3736
rect 5509 3733 5552 3736
rect -360 3699 -320 3733
rect 5512 3699 5552 3733
rect -360 -723 -317 3699
rect -283 3656 5475 3699
rect -283 -680 -240 3656
rect 5432 -680 5475 3656
rect -283 -723 5475 -680
rect 5509 -723 5552 3699
rect -360 -757 -320 -723
rect 5512 -757 5552 -723
rect -360 -760 -317 -757
rect -283 -760 5475 -757
rect 5509 -760 5552 -757
rect -360 -800 5552 -760
<< psubdiffcont >>
rect -317 3733 -283 3736
rect 5475 3733 5509 3736
rect -320 3699 5512 3733
rect -317 -723 -283 3699
rect 5475 -723 5509 3699
rect -320 -757 5512 -723
rect -317 -760 -283 -757
rect 5475 -760 5509 -757
<< poly >>
rect 58 2252 258 3104
rect 2794 2252 2994 3104
rect 58 -26 458 826
rect 3994 -26 4394 826
<< locali >>
rect -334 3750 -266 3756
rect 5458 3750 5526 3756
rect -340 3736 5532 3750
rect -340 3733 -317 3736
rect -283 3733 5475 3736
rect 5509 3733 5532 3736
rect -340 3699 -320 3733
rect 5512 3699 5532 3733
rect -340 3682 -317 3699
rect -334 -706 -317 3682
rect -340 -723 -317 -706
rect -283 3682 5475 3699
rect -283 -706 -266 3682
rect 5458 -706 5475 3682
rect -283 -723 5475 -706
rect 5509 3682 5532 3699
rect 5509 -706 5526 3682
rect 5509 -723 5532 -706
rect -340 -757 -320 -723
rect 5512 -757 5532 -723
rect -340 -760 -317 -757
rect -283 -760 5475 -757
rect 5509 -760 5532 -757
rect -340 -774 5532 -760
rect -334 -780 -266 -774
rect 5458 -780 5526 -774
<< viali >>
rect -317 3733 -283 3736
rect 5475 3733 5509 3736
rect -320 3699 5512 3733
rect -317 -723 -283 3699
rect 5475 -723 5509 3699
rect -320 -757 5512 -723
rect -317 -760 -283 -757
rect 5475 -760 5509 -757
<< metal1 >>
rect -340 3736 5532 3756
rect -340 3733 -317 3736
rect -283 3733 5475 3736
rect 5509 3733 5532 3736
rect -340 3699 -320 3733
rect 5512 3699 5532 3733
rect -340 3522 -317 3699
rect -283 3676 5475 3699
rect -283 3522 -260 3676
rect -340 3470 -326 3522
rect -274 3470 -260 3522
rect -340 1424 -317 3470
rect -283 1424 -260 3470
rect 5012 3522 5092 3536
rect 5012 3470 5026 3522
rect 5078 3470 5092 3522
rect 574 3342 654 3356
rect 574 3316 588 3342
rect 518 3290 588 3316
rect 640 3316 654 3342
rect 1030 3342 1110 3356
rect 1030 3316 1044 3342
rect 640 3290 710 3316
rect 518 3146 710 3290
rect 974 3290 1044 3316
rect 1096 3316 1110 3342
rect 1486 3342 1566 3356
rect 1486 3316 1500 3342
rect 1096 3290 1166 3316
rect 974 3146 1166 3290
rect 1430 3290 1500 3316
rect 1552 3316 1566 3342
rect 1942 3342 2022 3356
rect 1942 3316 1956 3342
rect 1552 3290 1622 3316
rect 1430 3146 1622 3290
rect 1886 3290 1956 3316
rect 2008 3316 2022 3342
rect 2398 3342 2478 3356
rect 2398 3316 2412 3342
rect 2008 3290 2078 3316
rect 1886 3146 2078 3290
rect 2342 3290 2412 3316
rect 2464 3316 2478 3342
rect 2464 3290 2534 3316
rect 2342 3146 2534 3290
rect 462 1978 508 2278
rect 720 2158 766 2278
rect 720 2144 800 2158
rect 720 2092 734 2144
rect 786 2092 800 2144
rect 720 2078 800 2092
rect 918 1978 964 2278
rect 1176 2158 1222 2278
rect 1176 2144 1256 2158
rect 1176 2092 1190 2144
rect 1242 2092 1256 2144
rect 1176 2078 1256 2092
rect 428 1964 508 1978
rect 428 1912 442 1964
rect 494 1912 508 1964
rect 428 1898 508 1912
rect 884 1964 964 1978
rect 884 1912 898 1964
rect 950 1912 964 1964
rect 884 1898 964 1912
rect 1374 1798 1420 2278
rect 1340 1784 1420 1798
rect 1340 1732 1354 1784
rect 1406 1732 1420 1784
rect 1340 1718 1420 1732
rect 1632 1618 1678 2278
rect 1830 1978 1876 2278
rect 2088 2158 2134 2278
rect 2088 2144 2168 2158
rect 2088 2092 2102 2144
rect 2154 2092 2168 2144
rect 2088 2078 2168 2092
rect 2286 1978 2332 2278
rect 2544 2158 2590 2278
rect 2544 2144 2624 2158
rect 2544 2092 2558 2144
rect 2610 2092 2624 2144
rect 2544 2078 2624 2092
rect 1796 1964 1876 1978
rect 1796 1912 1810 1964
rect 1862 1912 1876 1964
rect 1796 1898 1876 1912
rect 2252 1964 2332 1978
rect 2252 1912 2266 1964
rect 2318 1912 2332 1964
rect 2252 1898 2332 1912
rect 4612 1964 4692 1978
rect 4612 1912 4626 1964
rect 4678 1912 4692 1964
rect 1632 1604 1712 1618
rect 1632 1552 1646 1604
rect 1698 1552 1712 1604
rect 1632 1538 1712 1552
rect -340 1372 -326 1424
rect -274 1372 -260 1424
rect -340 1244 -317 1372
rect -283 1244 -260 1372
rect -340 1192 -326 1244
rect -274 1192 -260 1244
rect -340 -494 -317 1192
rect -283 -494 -260 1192
rect 874 1064 954 1078
rect 874 1038 888 1064
rect 718 1012 888 1038
rect 940 1038 954 1064
rect 1530 1064 1610 1078
rect 1530 1038 1544 1064
rect 940 1012 1110 1038
rect 718 868 1110 1012
rect 1374 1012 1544 1038
rect 1596 1038 1610 1064
rect 2186 1064 2266 1078
rect 2186 1038 2200 1064
rect 1596 1012 1766 1038
rect 1374 868 1766 1012
rect 2030 1012 2200 1038
rect 2252 1038 2266 1064
rect 2842 1064 2922 1078
rect 2842 1038 2856 1064
rect 2252 1012 2422 1038
rect 2030 868 2422 1012
rect 2686 1012 2856 1038
rect 2908 1038 2922 1064
rect 3498 1064 3578 1078
rect 3498 1038 3512 1064
rect 2908 1012 3078 1038
rect 2686 868 3078 1012
rect 3342 1012 3512 1038
rect 3564 1038 3578 1064
rect 3564 1012 3734 1038
rect 3342 868 3734 1012
rect 662 -480 708 0
rect 1120 -120 1166 0
rect 1120 -134 1200 -120
rect 1120 -186 1134 -134
rect 1186 -186 1200 -134
rect 1120 -200 1200 -186
rect 1318 -480 1364 0
rect 1776 -120 1822 0
rect 1776 -134 1856 -120
rect 1776 -186 1790 -134
rect 1842 -186 1856 -134
rect 1776 -200 1856 -186
rect 1974 -480 2020 0
rect 2432 -300 2478 0
rect 2432 -314 2512 -300
rect 2432 -366 2446 -314
rect 2498 -366 2512 -314
rect 2432 -380 2512 -366
rect 2630 -480 2676 0
rect 3088 -120 3134 0
rect 3088 -134 3168 -120
rect 3088 -186 3102 -134
rect 3154 -186 3168 -134
rect 3088 -200 3168 -186
rect 3286 -480 3332 0
rect 3744 -120 3790 0
rect 3744 -134 3824 -120
rect 3744 -186 3758 -134
rect 3810 -186 3824 -134
rect 3744 -200 3824 -186
rect 4612 -134 4692 1912
rect 4612 -186 4626 -134
rect 4678 -186 4692 -134
rect 4612 -200 4692 -186
rect 4812 1784 4892 1798
rect 4812 1732 4826 1784
rect 4878 1732 4892 1784
rect 4812 1064 4892 1732
rect 4812 1012 4826 1064
rect 4878 1012 4892 1064
rect 4812 -314 4892 1012
rect 4812 -366 4826 -314
rect 4878 -366 4892 -314
rect 4812 -380 4892 -366
rect 5012 1424 5092 3470
rect 5212 3342 5292 3356
rect 5212 3290 5226 3342
rect 5278 3290 5292 3342
rect 5212 2144 5292 3290
rect 5212 2092 5226 2144
rect 5278 2092 5292 2144
rect 5212 2078 5292 2092
rect 5012 1372 5026 1424
rect 5078 1372 5092 1424
rect 5012 1244 5092 1372
rect 5012 1192 5026 1244
rect 5078 1192 5092 1244
rect -340 -546 -326 -494
rect -274 -546 -260 -494
rect -340 -723 -317 -546
rect -283 -700 -260 -546
rect 628 -494 708 -480
rect 628 -546 642 -494
rect 694 -546 708 -494
rect 628 -560 708 -546
rect 1284 -494 1364 -480
rect 1284 -546 1298 -494
rect 1350 -546 1364 -494
rect 1284 -560 1364 -546
rect 1940 -494 2020 -480
rect 1940 -546 1954 -494
rect 2006 -546 2020 -494
rect 1940 -560 2020 -546
rect 2596 -494 2676 -480
rect 2596 -546 2610 -494
rect 2662 -546 2676 -494
rect 2596 -560 2676 -546
rect 3252 -494 3332 -480
rect 3252 -546 3266 -494
rect 3318 -546 3332 -494
rect 3252 -560 3332 -546
rect 5012 -494 5092 1192
rect 5012 -546 5026 -494
rect 5078 -546 5092 -494
rect 5012 -560 5092 -546
rect 5452 -700 5475 3676
rect -283 -723 5475 -700
rect 5509 -723 5532 3699
rect -340 -757 -320 -723
rect 5512 -757 5532 -723
rect -340 -760 -317 -757
rect -283 -760 5475 -757
rect 5509 -760 5532 -757
rect -340 -780 5532 -760
<< via1 >>
rect -326 3470 -317 3522
rect -317 3470 -283 3522
rect -283 3470 -274 3522
rect 5026 3470 5078 3522
rect 588 3290 640 3342
rect 1044 3290 1096 3342
rect 1500 3290 1552 3342
rect 1956 3290 2008 3342
rect 2412 3290 2464 3342
rect 734 2092 786 2144
rect 1190 2092 1242 2144
rect 442 1912 494 1964
rect 898 1912 950 1964
rect 1354 1732 1406 1784
rect 2102 2092 2154 2144
rect 2558 2092 2610 2144
rect 1810 1912 1862 1964
rect 2266 1912 2318 1964
rect 4626 1912 4678 1964
rect 1646 1552 1698 1604
rect -326 1372 -317 1424
rect -317 1372 -283 1424
rect -283 1372 -274 1424
rect -326 1192 -317 1244
rect -317 1192 -283 1244
rect -283 1192 -274 1244
rect 888 1012 940 1064
rect 1544 1012 1596 1064
rect 2200 1012 2252 1064
rect 2856 1012 2908 1064
rect 3512 1012 3564 1064
rect 1134 -186 1186 -134
rect 1790 -186 1842 -134
rect 2446 -366 2498 -314
rect 3102 -186 3154 -134
rect 3758 -186 3810 -134
rect 4626 -186 4678 -134
rect 4826 1732 4878 1784
rect 4826 1012 4878 1064
rect 4826 -366 4878 -314
rect 5226 3290 5278 3342
rect 5226 2092 5278 2144
rect 5026 1372 5078 1424
rect 5026 1192 5078 1244
rect -326 -546 -317 -494
rect -317 -546 -283 -494
rect -283 -546 -274 -494
rect 642 -546 694 -494
rect 1298 -546 1350 -494
rect 1954 -546 2006 -494
rect 2610 -546 2662 -494
rect 3266 -546 3318 -494
rect 5026 -546 5078 -494
<< metal2 >>
rect -340 3522 5732 3536
rect -340 3470 -326 3522
rect -274 3470 5026 3522
rect 5078 3470 5732 3522
rect -340 3456 5732 3470
rect -300 3342 5732 3356
rect -300 3290 588 3342
rect 640 3290 1044 3342
rect 1096 3290 1500 3342
rect 1552 3290 1956 3342
rect 2008 3290 2412 3342
rect 2464 3290 5226 3342
rect 5278 3290 5732 3342
rect -300 3276 5732 3290
rect -300 2144 5732 2158
rect -300 2092 734 2144
rect 786 2092 1190 2144
rect 1242 2092 2102 2144
rect 2154 2092 2558 2144
rect 2610 2092 5226 2144
rect 5278 2092 5732 2144
rect -300 2078 5732 2092
rect -300 1964 5732 1978
rect -300 1912 442 1964
rect 494 1912 898 1964
rect 950 1912 1810 1964
rect 1862 1912 2266 1964
rect 2318 1912 4626 1964
rect 4678 1912 5732 1964
rect -300 1898 5732 1912
rect -300 1784 5732 1798
rect -300 1732 1354 1784
rect 1406 1732 4826 1784
rect 4878 1732 5732 1784
rect -300 1718 5732 1732
rect -300 1604 5732 1618
rect -300 1552 1646 1604
rect 1698 1552 5732 1604
rect -300 1538 5732 1552
rect -340 1424 5732 1438
rect -340 1372 -326 1424
rect -274 1372 5026 1424
rect 5078 1372 5732 1424
rect -340 1358 5732 1372
rect -340 1244 5732 1258
rect -340 1192 -326 1244
rect -274 1192 5026 1244
rect 5078 1192 5732 1244
rect -340 1178 5732 1192
rect -300 1064 5732 1078
rect -300 1012 888 1064
rect 940 1012 1544 1064
rect 1596 1012 2200 1064
rect 2252 1012 2856 1064
rect 2908 1012 3512 1064
rect 3564 1012 4826 1064
rect 4878 1012 5732 1064
rect -300 998 5732 1012
rect -300 -134 5732 -120
rect -300 -186 1134 -134
rect 1186 -186 1790 -134
rect 1842 -186 3102 -134
rect 3154 -186 3758 -134
rect 3810 -186 4626 -134
rect 4678 -186 5732 -134
rect -300 -200 5732 -186
rect -300 -314 5732 -300
rect -300 -366 2446 -314
rect 2498 -366 4826 -314
rect 4878 -366 5732 -314
rect -300 -380 5732 -366
rect -340 -494 5732 -480
rect -340 -546 -326 -494
rect -274 -546 642 -494
rect 694 -546 1298 -494
rect 1350 -546 1954 -494
rect 2006 -546 2610 -494
rect 2662 -546 3266 -494
rect 3318 -546 5026 -494
rect 5078 -546 5732 -494
rect -340 -560 5732 -546
use sky130_fd_pr__nfet_01v8_AUYX3U  r1A1
timestamp 1797389277
transform 1 0 914 0 1 431
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_AUYX3U  r1A2
timestamp 1797389277
transform 1 0 1570 0 1 431
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_AUYX3U  r1A3
timestamp 1797389277
transform 1 0 2882 0 1 431
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_AUYX3U  r1A4
timestamp 1797389277
transform 1 0 3538 0 1 431
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_AUYX3U  r1B1
timestamp 1797389277
transform 1 0 2226 0 1 431
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_6LVX34  r2A1
timestamp 1797389277
transform 1 0 614 0 1 2709
box -158 -457 158 457
use sky130_fd_pr__nfet_01v8_6LVX34  r2A2
timestamp 1797389277
transform 1 0 1070 0 1 2709
box -158 -457 158 457
use sky130_fd_pr__nfet_01v8_6LVX34  r2A3
timestamp 1797389277
transform 1 0 1982 0 1 2709
box -158 -457 158 457
use sky130_fd_pr__nfet_01v8_6LVX34  r2A4
timestamp 1797389277
transform 1 0 2438 0 1 2709
box -158 -457 158 457
use sky130_fd_pr__nfet_01v8_6LVX34  r2B1
timestamp 1797389277
transform 1 0 1526 0 1 2709
box -158 -457 158 457
<< labels >>
flabel metal2 5652 1538 5732 1618 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 5652 -560 5732 -480 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 5652 2078 5732 2158 0 FreeSans 320 0 0 0 in
port 3 nsew
flabel metal2 5652 -380 5732 -300 0 FreeSans 320 0 0 0 y
port 4 nsew
<< properties >>
string hk_order_m12 DAABAAD
string hk_order_m43 DAABAAD
string hk_ports vdd 7.89 vss -2.6 in 10.59 y -1.7
string hk_ring -1.5 -3.7 27.459999999999997 18.58
string hk_xb 28.659999999999997
<< end >>
