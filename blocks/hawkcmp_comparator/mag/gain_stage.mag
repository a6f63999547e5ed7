magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1100 2587 1500 2607
rect -1100 2507 3348 2587
rect -1360 -570 3348 2507
rect -1320 -1300 3348 -570
rect -1260 -1320 3028 -1300
<< nwell >>
rect -100 690 1808 1247
<< psubdiff >>
rect 0 17 1768 60
rect 0 -17 40 17
rect 1728 -17 1768 17
rect 0 -60 1768 -17
<< nsubdiff >>
rect 0 807 1478 850
rect 0 773 40 807
rect 1438 773 1478 807
rect 0 730 1478 773
<< psubdiffcont >>
rect 40 -17 1728 17
<< nsubdiffcont >>
rect 40 773 1438 807
<< poly >>
rect 610 1095 1158 1153
rect 154 366 702 424
rect 1553 408 1583 912
<< locali >>
rect 20 807 1458 824
rect 20 773 40 807
rect 1438 773 1458 807
rect 20 756 1458 773
rect 20 17 1748 34
rect 20 -17 40 17
rect 1728 -17 1748 17
rect 20 -34 1748 -17
<< viali >>
rect 40 773 1438 807
rect 40 -17 1728 17
<< metal1 >>
rect 160 1333 240 1347
rect 160 1281 174 1333
rect 226 1281 240 1333
rect 160 1267 240 1281
rect 170 1101 230 1267
rect 616 1150 696 1164
rect 1538 1151 1598 1211
rect 616 1098 630 1150
rect 682 1098 696 1150
rect 616 1084 696 1098
rect 1592 1036 1672 1050
rect 259 1011 339 1025
rect 259 959 273 1011
rect 325 959 339 1011
rect 259 945 339 959
rect 715 1011 795 1025
rect 715 959 729 1011
rect 781 959 795 1011
rect 715 945 795 959
rect 1171 1011 1251 1025
rect 1171 959 1185 1011
rect 1237 959 1251 1011
rect 1592 984 1606 1036
rect 1658 984 1672 1036
rect 1592 970 1672 984
rect 1171 945 1251 959
rect 98 830 144 910
rect 554 830 600 910
rect 1010 830 1056 910
rect 1501 830 1547 910
rect 20 816 1888 830
rect 20 807 1822 816
rect 20 773 40 807
rect 1438 773 1822 807
rect 20 764 1822 773
rect 1874 764 1888 816
rect 20 750 1888 764
rect 1171 680 1251 690
rect 1171 676 1598 680
rect 1171 624 1185 676
rect 1237 624 1598 676
rect 1171 620 1598 624
rect 1171 610 1251 620
rect 259 560 339 570
rect 259 556 1142 560
rect 259 504 273 556
rect 325 504 1142 556
rect 259 500 1142 504
rect 259 490 339 500
rect 610 372 758 418
rect 1082 372 1142 500
rect 1538 372 1598 620
rect 712 340 758 372
rect 259 316 339 330
rect 259 264 273 316
rect 325 264 339 316
rect 259 250 339 264
rect 715 316 795 330
rect 715 264 729 316
rect 781 264 795 316
rect 715 250 795 264
rect 1171 316 1251 330
rect 1171 264 1185 316
rect 1237 264 1251 316
rect 1171 250 1251 264
rect 1592 316 1672 330
rect 1592 264 1606 316
rect 1658 264 1672 316
rect 1592 250 1672 264
rect 98 40 144 240
rect 554 40 600 240
rect 1010 40 1056 240
rect 1501 40 1547 240
rect 20 26 1748 40
rect 20 -26 34 26
rect 86 17 234 26
rect 286 17 434 26
rect 486 17 634 26
rect 686 17 834 26
rect 886 17 1034 26
rect 1086 17 1234 26
rect 1286 17 1434 26
rect 1486 17 1634 26
rect 1686 17 1748 26
rect 1728 -17 1748 17
rect 86 -26 234 -17
rect 286 -26 434 -17
rect 486 -26 634 -17
rect 686 -26 834 -17
rect 886 -26 1034 -17
rect 1086 -26 1234 -17
rect 1286 -26 1434 -17
rect 1486 -26 1634 -17
rect 1686 -26 1748 -17
rect 20 -40 1748 -26
<< via1 >>
rect 174 1281 226 1333
rect 630 1098 682 1150
rect 273 959 325 1011
rect 729 959 781 1011
rect 1185 959 1237 1011
rect 1606 984 1658 1036
rect 1822 764 1874 816
rect 1185 624 1237 676
rect 273 504 325 556
rect 273 264 325 316
rect 729 264 781 316
rect 1185 264 1237 316
rect 1606 264 1658 316
rect 34 17 86 26
rect 234 17 286 26
rect 434 17 486 26
rect 634 17 686 26
rect 834 17 886 26
rect 1034 17 1086 26
rect 1234 17 1286 26
rect 1434 17 1486 26
rect 1634 17 1686 26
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
rect 34 -26 86 -17
rect 234 -26 286 -17
rect 434 -26 486 -17
rect 634 -26 686 -17
rect 834 -26 886 -17
rect 1034 -26 1086 -17
rect 1234 -26 1286 -17
rect 1434 -26 1486 -17
rect 1634 -26 1686 -17
<< metal2 >>
rect 160 1333 240 1347
rect 160 1281 174 1333
rect 226 1327 240 1333
rect 226 1287 2088 1327
rect 226 1281 240 1287
rect 160 1267 240 1281
rect 616 1150 696 1164
rect 616 1098 630 1150
rect 682 1144 696 1150
rect 682 1104 2088 1144
rect 682 1098 696 1104
rect 616 1084 696 1098
rect 1592 1036 1672 1050
rect 259 1011 339 1025
rect 259 959 273 1011
rect 325 959 339 1011
rect 259 945 339 959
rect 715 1011 795 1025
rect 715 959 729 1011
rect 781 959 795 1011
rect 715 945 795 959
rect 1171 1011 1251 1025
rect 1171 959 1185 1011
rect 1237 959 1251 1011
rect 1592 984 1606 1036
rect 1658 984 1672 1036
rect 1592 970 1672 984
rect 1171 945 1251 959
rect 279 570 319 945
rect 259 556 339 570
rect 259 504 273 556
rect 325 504 339 556
rect 259 490 339 504
rect 279 330 319 490
rect 735 330 775 945
rect 1191 690 1231 945
rect 1171 676 1251 690
rect 1171 624 1185 676
rect 1237 624 1251 676
rect 1171 610 1251 624
rect 1191 330 1231 610
rect 1612 550 1652 970
rect 1808 816 2088 830
rect 1808 764 1822 816
rect 1874 764 2088 816
rect 1808 750 2088 764
rect 1612 510 2088 550
rect 1612 330 1652 510
rect 259 316 339 330
rect 259 264 273 316
rect 325 264 339 316
rect 259 250 339 264
rect 715 316 795 330
rect 715 264 729 316
rect 781 264 795 316
rect 715 250 795 264
rect 1171 316 1251 330
rect 1171 264 1185 316
rect 1237 264 1251 316
rect 1171 250 1251 264
rect 1592 316 1672 330
rect 1592 264 1606 316
rect 1658 264 1672 316
rect 1592 250 1672 264
rect -60 26 2088 40
rect -60 -26 34 26
rect 86 -26 234 26
rect 286 -26 434 26
rect 486 -26 634 26
rect 686 -26 834 26
rect 886 -26 1034 26
rect 1086 -26 1234 26
rect 1286 -26 1434 26
rect 1486 -26 1634 26
rect 1686 -26 2088 26
rect -60 -40 2088 -26
use sky130_fd_pr__nfet_01v8_98T6HH  XMN19
timestamp 0
transform 1 0 200 0 1 321
box -108 -107 108 107
use sky130_fd_pr__nfet_01v8_98T6HH  XMN19R
timestamp 0
transform 1 0 656 0 1 321
box -108 -107 108 107
use sky130_fd_pr__nfet_01v8_98T6HH  XMN20
timestamp 0
transform 1 0 1112 0 1 321
box -108 -107 108 107
use sky130_fd_pr__nfet_01v8_TN5MY5  XMN23
timestamp 0
transform 1 0 1568 0 1 321
box -73 -107 73 107
use sky130_fd_pr__pfet_01v8_VJDV2L  XMP18
timestamp 0
transform 1 0 200 0 1 1021
box -144 -173 144 139
use sky130_fd_pr__pfet_01v8_VJDV2L  XMP18R
timestamp 0
transform 1 0 656 0 1 1021
box -144 -173 144 139
use sky130_fd_pr__pfet_01v8_VJDV2L  XMP21
timestamp 0
transform 1 0 1112 0 1 1021
box -144 -173 144 139
use sky130_fd_pr__pfet_01v8_CW55HR  XMP22
timestamp 0
transform 1 0 1568 0 1 1046
box -109 -198 109 164
<< labels >>
flabel metal1 1092 510 1132 550 0 FreeSans 160 0 0 0 n1
flabel metal1 1548 630 1588 670 0 FreeSans 160 0 0 0 n2
flabel metal1 636 375 676 415 0 FreeSans 160 0 0 0 r
flabel metal2 2008 750 2088 830 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 2008 -40 2088 40 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 2008 1287 2088 1327 0 FreeSans 320 0 0 0 in
port 3 nsew
flabel metal2 2008 1104 2088 1144 0 FreeSans 320 0 0 0 ref
port 4 nsew
flabel metal2 2008 510 2088 550 0 FreeSans 320 0 0 0 out
port 5 nsew
<< properties >>
string hk_ports vdd 3.95 vss 0.0 in 6.534999999999999 ref 5.619999999999999 out 2.65
string hk_xb 10.44
<< end >>
