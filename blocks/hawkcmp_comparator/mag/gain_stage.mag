magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1100 2687 1500 2707
rect -1100 2607 3648 2687
rect -1360 -470 3648 2607
rect -1320 -1300 3648 -470
rect -1260 -1320 3328 -1300
<< nwell >>
rect -100 790 2108 1347
<< psubdiff >>
rect 0 17 2068 60
rect 0 -17 40 17
rect 2028 -17 2068 17
rect 0 -60 2068 -17
<< nsubdiff >>
rect 0 907 1778 950
rect 0 873 40 907
rect 1738 873 1778 907
rect 0 830 1778 873
<< psubdiffcont >>
rect 40 -17 2028 17
<< nsubdiffcont >>
rect 40 873 1738 907
<< poly >>
rect 685 1195 1383 1253
rect 104 466 852 524
rect 1853 408 1883 1012
<< locali >>
rect 20 907 1758 924
rect 20 873 40 907
rect 1738 873 1758 907
rect 20 856 1758 873
rect 20 17 2048 34
rect 20 -17 40 17
rect 2028 -17 2048 17
rect 20 -34 2048 -17
<< viali >>
rect 40 873 1738 907
rect 40 -17 2028 17
<< metal1 >>
rect 160 1433 240 1447
rect 160 1381 174 1433
rect 226 1381 240 1433
rect 160 1367 240 1381
rect 170 1201 230 1367
rect 716 1250 796 1264
rect 1838 1251 1898 1311
rect 716 1198 730 1250
rect 782 1198 796 1250
rect 716 1184 796 1198
rect 1892 1136 1972 1150
rect 284 1111 364 1125
rect 284 1059 298 1111
rect 350 1059 364 1111
rect 284 1045 364 1059
rect 840 1111 920 1125
rect 840 1059 854 1111
rect 906 1059 920 1111
rect 840 1045 920 1059
rect 1396 1111 1476 1125
rect 1396 1059 1410 1111
rect 1462 1059 1476 1111
rect 1892 1084 1906 1136
rect 1958 1084 1972 1136
rect 1892 1070 1972 1084
rect 1396 1045 1476 1059
rect 73 930 119 1010
rect 629 930 675 1010
rect 1185 930 1231 1010
rect 1801 930 1847 1010
rect 20 916 2188 930
rect 20 907 2122 916
rect 20 873 40 907
rect 1738 873 2122 907
rect 20 864 2122 873
rect 2174 864 2188 916
rect 20 850 2188 864
rect 1371 780 1451 790
rect 1371 776 1898 780
rect 1371 724 1385 776
rect 1437 724 1898 776
rect 1371 720 1898 724
rect 1371 710 1451 720
rect 309 660 389 670
rect 309 656 1342 660
rect 309 604 323 656
rect 375 604 1342 656
rect 309 600 1342 604
rect 309 590 389 600
rect 660 472 908 518
rect 862 440 908 472
rect 309 366 389 380
rect 309 314 323 366
rect 375 314 389 366
rect 309 300 389 314
rect 865 366 945 380
rect 1282 372 1342 600
rect 1838 372 1898 720
rect 865 314 879 366
rect 931 314 945 366
rect 865 300 945 314
rect 1371 316 1451 330
rect 1371 264 1385 316
rect 1437 264 1451 316
rect 1371 250 1451 264
rect 1892 316 1972 330
rect 1892 264 1906 316
rect 1958 264 1972 316
rect 1892 250 1972 264
rect 48 40 94 240
rect 604 40 650 240
rect 1210 40 1256 240
rect 1801 40 1847 240
rect 20 26 2048 40
rect 20 -26 34 26
rect 86 17 234 26
rect 286 17 434 26
rect 486 17 634 26
rect 686 17 834 26
rect 886 17 1034 26
rect 1086 17 1234 26
rect 1286 17 1434 26
rect 1486 17 1634 26
rect 1686 17 1834 26
rect 1886 17 2048 26
rect 2028 -17 2048 17
rect 86 -26 234 -17
rect 286 -26 434 -17
rect 486 -26 634 -17
rect 686 -26 834 -17
rect 886 -26 1034 -17
rect 1086 -26 1234 -17
rect 1286 -26 1434 -17
rect 1486 -26 1634 -17
rect 1686 -26 1834 -17
rect 1886 -26 2048 -17
rect 20 -40 2048 -26
<< via1 >>
rect 174 1381 226 1433
rect 730 1198 782 1250
rect 298 1059 350 1111
rect 854 1059 906 1111
rect 1410 1059 1462 1111
rect 1906 1084 1958 1136
rect 2122 864 2174 916
rect 1385 724 1437 776
rect 323 604 375 656
rect 323 314 375 366
rect 879 314 931 366
rect 1385 264 1437 316
rect 1906 264 1958 316
rect 34 17 86 26
rect 234 17 286 26
rect 434 17 486 26
rect 634 17 686 26
rect 834 17 886 26
rect 1034 17 1086 26
rect 1234 17 1286 26
rect 1434 17 1486 26
rect 1634 17 1686 26
rect 1834 17 1886 26
rect 34 -17 40 17
rect 40 -17 86 17
rect 234 -17 286 17
rect 434 -17 486 17
rect 634 -17 686 17
rect 834 -17 886 17
rect 1034 -17 1086 17
rect 1234 -17 1286 17
rect 1434 -17 1486 17
rect 1634 -17 1686 17
rect 1834 -17 1886 17
rect 34 -26 86 -17
rect 234 -26 286 -17
rect 434 -26 486 -17
rect 634 -26 686 -17
rect 834 -26 886 -17
rect 1034 -26 1086 -17
rect 1234 -26 1286 -17
rect 1434 -26 1486 -17
rect 1634 -26 1686 -17
rect 1834 -26 1886 -17
<< metal2 >>
rect 160 1433 240 1447
rect 160 1381 174 1433
rect 226 1427 240 1433
rect 226 1387 2388 1427
rect 226 1381 240 1387
rect 160 1367 240 1381
rect 716 1250 796 1264
rect 716 1198 730 1250
rect 782 1244 796 1250
rect 782 1204 2388 1244
rect 782 1198 796 1204
rect 716 1184 796 1198
rect 1892 1136 1972 1150
rect 284 1111 364 1125
rect 284 1059 298 1111
rect 350 1105 364 1111
rect 840 1111 920 1125
rect 350 1059 369 1105
rect 284 1045 369 1059
rect 840 1059 854 1111
rect 906 1105 920 1111
rect 1396 1111 1476 1125
rect 1396 1105 1410 1111
rect 906 1059 925 1105
rect 840 1045 925 1059
rect 329 670 369 1045
rect 309 656 389 670
rect 309 604 323 656
rect 375 604 389 656
rect 309 590 389 604
rect 329 380 369 590
rect 885 380 925 1045
rect 1391 1059 1410 1105
rect 1462 1059 1476 1111
rect 1892 1084 1906 1136
rect 1958 1084 1972 1136
rect 1892 1070 1972 1084
rect 1391 1045 1476 1059
rect 1391 790 1431 1045
rect 1371 776 1451 790
rect 1371 724 1385 776
rect 1437 724 1451 776
rect 1371 710 1451 724
rect 309 366 389 380
rect 309 314 323 366
rect 375 314 389 366
rect 309 300 389 314
rect 865 366 945 380
rect 865 314 879 366
rect 931 314 945 366
rect 1391 330 1431 710
rect 1912 650 1952 1070
rect 2108 916 2388 930
rect 2108 864 2122 916
rect 2174 864 2388 916
rect 2108 850 2388 864
rect 1912 610 2388 650
rect 1912 330 1952 610
rect 865 300 945 314
rect 1371 316 1451 330
rect 1371 264 1385 316
rect 1437 264 1451 316
rect 1371 250 1451 264
rect 1892 316 1972 330
rect 1892 264 1906 316
rect 1958 264 1972 316
rect 1892 250 1972 264
rect -60 26 2388 40
rect -60 -26 34 26
rect 86 -26 234 26
rect 286 -26 434 26
rect 486 -26 634 26
rect 686 -26 834 26
rect 886 -26 1034 26
rect 1086 -26 1234 26
rect 1286 -26 1434 26
rect 1486 -26 1634 26
rect 1686 -26 1834 26
rect 1886 -26 2388 26
rect -60 -40 2388 -26
use sky130_fd_pr__nfet_01v8_YUWJQV  XMN19
timestamp 0
transform 1 0 200 0 1 371
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_YUWJQV  XMN19R
timestamp 0
transform 1 0 756 0 1 371
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_98T6HH  XMN20
timestamp 0
transform 1 0 1312 0 1 321
box -108 -107 108 107
use sky130_fd_pr__nfet_01v8_TN5MY5  XMN23
timestamp 0
transform 1 0 1868 0 1 321
box -73 -107 73 107
use sky130_fd_pr__pfet_01v8_DR59UP  XMP18
timestamp 0
transform 1 0 200 0 1 1121
box -169 -173 169 139
use sky130_fd_pr__pfet_01v8_DR59UP  XMP18R
timestamp 0
transform 1 0 756 0 1 1121
box -169 -173 169 139
use sky130_fd_pr__pfet_01v8_DR59UP  XMP21
timestamp 0
transform 1 0 1312 0 1 1121
box -169 -173 169 139
use sky130_fd_pr__pfet_01v8_CW55HR  XMP22
timestamp 0
transform 1 0 1868 0 1 1146
box -109 -198 109 164
<< labels >>
flabel metal1 1292 610 1332 650 0 FreeSans 160 0 0 0 n1
flabel metal1 1848 730 1888 770 0 FreeSans 160 0 0 0 n2
flabel metal1 736 475 776 515 0 FreeSans 160 0 0 0 r
flabel metal2 2308 850 2388 930 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 2308 -40 2388 40 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 2308 1387 2388 1427 0 FreeSans 320 0 0 0 in
port 3 nsew
flabel metal2 2308 1204 2388 1244 0 FreeSans 320 0 0 0 ref
port 4 nsew
flabel metal2 2308 610 2388 650 0 FreeSans 320 0 0 0 out
port 5 nsew
<< properties >>
string hk_ports vdd 4.45 vss 0.0 in 7.034999999999999 ref 6.119999999999999 out 3.15
string hk_xb 11.94
<< end >>
