magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1100 3037 1500 3057
rect -1100 2957 4386 3037
rect -1498 -270 4386 2957
rect -1458 -1300 4386 -270
rect -1398 -1320 4066 -1300
<< nwell >>
rect -238 990 2846 1697
<< psubdiff >>
rect -138 17 2806 60
rect -138 -17 -98 17
rect 2766 -17 2806 17
rect -138 -60 2806 -17
<< nsubdiff >>
rect -138 1107 2378 1150
rect -138 1073 -98 1107
rect 2338 1073 2378 1107
rect -138 1030 2378 1073
<< psubdiffcont >>
rect -98 -17 2766 17
<< nsubdiffcont >>
rect -98 1073 2338 1107
<< poly >>
rect 810 1545 1783 1603
rect 1641 1395 1783 1545
rect 4 666 1152 724
rect 2453 408 2483 1212
<< locali >>
rect -118 1107 2358 1124
rect -118 1073 -98 1107
rect 2338 1073 2358 1107
rect -118 1056 2358 1073
rect -118 17 2786 34
rect -118 -17 -98 17
rect 2766 -17 2786 17
rect -118 -34 2786 -17
<< viali >>
rect -98 1073 2338 1107
rect -98 -17 2766 17
<< metal1 >>
rect 160 1783 240 1797
rect 160 1731 174 1783
rect 226 1731 240 1783
rect 160 1717 240 1731
rect 170 1551 230 1717
rect 916 1600 996 1614
rect 916 1548 930 1600
rect 982 1548 996 1600
rect 916 1534 996 1548
rect 2438 1451 2498 1511
rect 359 1386 439 1400
rect 359 1334 373 1386
rect 425 1334 439 1386
rect 359 1320 439 1334
rect 1115 1386 1195 1400
rect 1115 1334 1129 1386
rect 1181 1334 1195 1386
rect 1115 1320 1195 1334
rect 2492 1336 2572 1350
rect 1796 1311 1876 1325
rect 1796 1259 1810 1311
rect 1862 1259 1876 1311
rect 2492 1284 2506 1336
rect 2558 1284 2572 1336
rect 2492 1270 2572 1284
rect 1796 1245 1876 1259
rect -2 1130 44 1210
rect 754 1130 800 1210
rect 1585 1130 1631 1210
rect 2401 1130 2447 1210
rect -118 1116 2926 1130
rect -118 1107 2860 1116
rect -118 1073 -98 1107
rect 2338 1073 2860 1107
rect -118 1064 2860 1073
rect 2912 1064 2926 1116
rect -118 1050 2926 1064
rect 1771 980 1851 990
rect 1771 976 2498 980
rect 1771 924 1785 976
rect 1837 924 2498 976
rect 1771 920 2498 924
rect 1771 910 1851 920
rect 409 860 489 870
rect 409 856 1742 860
rect 409 804 423 856
rect 475 804 1742 856
rect 409 800 1742 804
rect 409 790 489 800
rect 760 672 1208 718
rect 1162 640 1208 672
rect 409 466 489 480
rect 409 414 423 466
rect 475 414 489 466
rect 409 400 489 414
rect 1165 466 1245 480
rect 1165 414 1179 466
rect 1231 414 1245 466
rect 1165 400 1245 414
rect 1682 372 1742 800
rect 2438 372 2498 920
rect 1771 316 1851 330
rect 1771 264 1785 316
rect 1837 264 1851 316
rect 1771 250 1851 264
rect 2492 316 2572 330
rect 2492 264 2506 316
rect 2558 264 2572 316
rect 2492 250 2572 264
rect -52 40 -6 240
rect 704 40 750 240
rect 1610 40 1656 240
rect 2401 40 2447 240
rect -118 26 2786 40
rect -118 -26 -104 26
rect -52 17 96 26
rect 148 17 296 26
rect 348 17 496 26
rect 548 17 696 26
rect 748 17 896 26
rect 948 17 1096 26
rect 1148 17 1296 26
rect 1348 17 1496 26
rect 1548 17 1696 26
rect 1748 17 1896 26
rect 1948 17 2096 26
rect 2148 17 2296 26
rect 2348 17 2496 26
rect 2548 17 2696 26
rect 2748 17 2786 26
rect 2766 -17 2786 17
rect -52 -26 96 -17
rect 148 -26 296 -17
rect 348 -26 496 -17
rect 548 -26 696 -17
rect 748 -26 896 -17
rect 948 -26 1096 -17
rect 1148 -26 1296 -17
rect 1348 -26 1496 -17
rect 1548 -26 1696 -17
rect 1748 -26 1896 -17
rect 1948 -26 2096 -17
rect 2148 -26 2296 -17
rect 2348 -26 2496 -17
rect 2548 -26 2696 -17
rect 2748 -26 2786 -17
rect -118 -40 2786 -26
<< via1 >>
rect 174 1731 226 1783
rect 930 1548 982 1600
rect 373 1334 425 1386
rect 1129 1334 1181 1386
rect 1810 1259 1862 1311
rect 2506 1284 2558 1336
rect 2860 1064 2912 1116
rect 1785 924 1837 976
rect 423 804 475 856
rect 423 414 475 466
rect 1179 414 1231 466
rect 1785 264 1837 316
rect 2506 264 2558 316
rect -104 17 -52 26
rect 96 17 148 26
rect 296 17 348 26
rect 496 17 548 26
rect 696 17 748 26
rect 896 17 948 26
rect 1096 17 1148 26
rect 1296 17 1348 26
rect 1496 17 1548 26
rect 1696 17 1748 26
rect 1896 17 1948 26
rect 2096 17 2148 26
rect 2296 17 2348 26
rect 2496 17 2548 26
rect 2696 17 2748 26
rect -104 -17 -98 17
rect -98 -17 -52 17
rect 96 -17 148 17
rect 296 -17 348 17
rect 496 -17 548 17
rect 696 -17 748 17
rect 896 -17 948 17
rect 1096 -17 1148 17
rect 1296 -17 1348 17
rect 1496 -17 1548 17
rect 1696 -17 1748 17
rect 1896 -17 1948 17
rect 2096 -17 2148 17
rect 2296 -17 2348 17
rect 2496 -17 2548 17
rect 2696 -17 2748 17
rect -104 -26 -52 -17
rect 96 -26 148 -17
rect 296 -26 348 -17
rect 496 -26 548 -17
rect 696 -26 748 -17
rect 896 -26 948 -17
rect 1096 -26 1148 -17
rect 1296 -26 1348 -17
rect 1496 -26 1548 -17
rect 1696 -26 1748 -17
rect 1896 -26 1948 -17
rect 2096 -26 2148 -17
rect 2296 -26 2348 -17
rect 2496 -26 2548 -17
rect 2696 -26 2748 -17
<< metal2 >>
rect 160 1783 240 1797
rect 160 1731 174 1783
rect 226 1777 240 1783
rect 226 1737 3126 1777
rect 226 1731 240 1737
rect 160 1717 240 1731
rect 916 1600 996 1614
rect 916 1548 930 1600
rect 982 1594 996 1600
rect 982 1554 3126 1594
rect 982 1548 996 1554
rect 916 1534 996 1548
rect 359 1386 439 1400
rect 359 1334 373 1386
rect 425 1380 439 1386
rect 1115 1386 1195 1400
rect 425 1334 469 1380
rect 359 1320 469 1334
rect 1115 1334 1129 1386
rect 1181 1380 1195 1386
rect 1181 1334 1225 1380
rect 1115 1320 1225 1334
rect 2492 1336 2572 1350
rect 429 870 469 1320
rect 409 856 489 870
rect 409 804 423 856
rect 475 804 489 856
rect 409 790 489 804
rect 429 480 469 790
rect 1185 480 1225 1320
rect 1796 1311 1876 1325
rect 1796 1305 1810 1311
rect 1791 1259 1810 1305
rect 1862 1259 1876 1311
rect 2492 1284 2506 1336
rect 2558 1284 2572 1336
rect 2492 1270 2572 1284
rect 1791 1245 1876 1259
rect 1791 990 1831 1245
rect 1771 976 1851 990
rect 1771 924 1785 976
rect 1837 924 1851 976
rect 1771 910 1851 924
rect 409 466 489 480
rect 409 414 423 466
rect 475 414 489 466
rect 409 400 489 414
rect 1165 466 1245 480
rect 1165 414 1179 466
rect 1231 414 1245 466
rect 1165 400 1245 414
rect 1791 330 1831 910
rect 2512 850 2552 1270
rect 2846 1116 3126 1130
rect 2846 1064 2860 1116
rect 2912 1064 3126 1116
rect 2846 1050 3126 1064
rect 2512 810 3126 850
rect 2512 330 2552 810
rect 1771 316 1851 330
rect 1771 264 1785 316
rect 1837 264 1851 316
rect 1771 250 1851 264
rect 2492 316 2572 330
rect 2492 264 2506 316
rect 2558 264 2572 316
rect 2492 250 2572 264
rect -198 26 3126 40
rect -198 -26 -104 26
rect -52 -26 96 26
rect 148 -26 296 26
rect 348 -26 496 26
rect 548 -26 696 26
rect 748 -26 896 26
rect 948 -26 1096 26
rect 1148 -26 1296 26
rect 1348 -26 1496 26
rect 1548 -26 1696 26
rect 1748 -26 1896 26
rect 1948 -26 2096 26
rect 2148 -26 2296 26
rect 2348 -26 2496 26
rect 2548 -26 2696 26
rect 2748 -26 3126 26
rect -198 -40 3126 -26
use sky130_fd_pr__nfet_01v8_3MDHQM  XMN19
timestamp 0
transform 1 0 200 0 1 471
box -258 -257 258 257
use sky130_fd_pr__nfet_01v8_3MDHQM  XMN19R
timestamp 0
transform 1 0 956 0 1 471
box -258 -257 258 257
use sky130_fd_pr__nfet_01v8_98T6HH  XMN20
timestamp 0
transform 1 0 1712 0 1 321
box -108 -107 108 107
use sky130_fd_pr__nfet_01v8_TN5MY5  XMN23
timestamp 0
transform 1 0 2468 0 1 321
box -73 -107 73 107
use sky130_fd_pr__pfet_01v8_4MADE3  XMP18
timestamp 0
transform 1 0 200 0 1 1396
box -244 -248 244 214
use sky130_fd_pr__pfet_01v8_4MADE3  XMP18R
timestamp 0
transform 1 0 956 0 1 1396
box -244 -248 244 214
use sky130_fd_pr__pfet_01v8_DR59UP  XMP21
timestamp 0
transform 1 0 1712 0 1 1321
box -169 -173 169 139
use sky130_fd_pr__pfet_01v8_CW55HR  XMP22
timestamp 0
transform 1 0 2468 0 1 1346
box -109 -198 109 164
<< labels >>
flabel metal1 1692 810 1732 850 0 FreeSans 160 0 0 0 n1
flabel metal1 2448 930 2488 970 0 FreeSans 160 0 0 0 n2
flabel metal1 936 675 976 715 0 FreeSans 160 0 0 0 r
flabel metal2 3046 1050 3126 1130 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 3046 -40 3126 40 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 3046 1737 3126 1777 0 FreeSans 320 0 0 0 in
port 3 nsew
flabel metal2 3046 1554 3126 1594 0 FreeSans 320 0 0 0 ref
port 4 nsew
flabel metal2 3046 810 3126 850 0 FreeSans 320 0 0 0 out
port 5 nsew
<< properties >>
string hk_ports vdd 5.45 vss 0.0 in 8.785 ref 7.869999999999999 out 4.15
string hk_xb 15.629999999999999
<< end >>
