magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 41 5185 3354 5205
rect 31 5025 3814 5185
rect -280 5005 3814 5025
rect -306 4845 3814 5005
rect -686 4825 3814 4845
rect -762 4665 3814 4825
rect -1142 4645 3814 4665
rect -1218 4478 3814 4645
rect -1460 18 3814 4478
rect -1360 -2220 3814 18
rect -1320 -2240 2534 -2220
<< nwell >>
rect -200 1278 1614 3218
<< psubdiff >>
rect -60 -903 1274 -860
rect -60 -937 -20 -903
rect 1234 -937 1274 -903
rect -60 -980 1274 -937
<< nsubdiff >>
rect -60 1415 1474 1458
rect -60 1381 -20 1415
rect 1434 1381 1474 1415
rect -60 1338 1474 1381
<< psubdiffcont >>
rect -20 -937 1234 -903
<< nsubdiffcont >>
rect -20 1381 1434 1415
<< locali >>
rect -40 1415 1454 1432
rect -40 1381 -20 1415
rect 1434 1381 1454 1415
rect -40 1364 1454 1381
rect -40 -903 1254 -886
rect -40 -937 -20 -903
rect 1234 -937 1254 -903
rect -40 -954 1254 -937
<< viali >>
rect -20 1381 1434 1415
rect -20 -937 1234 -903
<< metal1 >>
rect 1301 3931 1381 3945
rect 1301 3879 1315 3931
rect 1367 3879 1381 3931
rect 1301 3865 1381 3879
rect 2014 3931 2094 3945
rect 2014 3879 2028 3931
rect 2080 3879 2094 3931
rect 980 3751 1060 3765
rect 980 3725 994 3751
rect 974 3699 994 3725
rect 1046 3725 1060 3751
rect 1046 3699 1066 3725
rect 574 3571 654 3585
rect 574 3545 588 3571
rect 518 3519 588 3545
rect 640 3545 654 3571
rect 640 3519 710 3545
rect 118 3391 198 3405
rect 118 3365 132 3391
rect 62 3339 132 3365
rect 184 3365 198 3391
rect 184 3339 254 3365
rect 62 2695 254 3339
rect 518 2695 710 3519
rect 974 3195 1066 3699
rect 1311 2795 1371 3865
rect 6 1438 52 2318
rect 264 2198 310 2318
rect 264 2184 344 2198
rect 264 2132 278 2184
rect 330 2132 344 2184
rect 264 2118 344 2132
rect 462 1438 508 2318
rect 720 2018 766 2318
rect 720 2004 800 2018
rect 720 1952 734 2004
rect 786 1952 800 2004
rect 720 1938 800 1952
rect 918 1438 964 2318
rect 1076 1838 1122 2318
rect 1076 1824 1156 1838
rect 1076 1772 1090 1824
rect 1142 1772 1156 1824
rect 1076 1758 1156 1772
rect 1274 1438 1324 2318
rect 1358 1658 1408 2318
rect 1614 2184 1694 2198
rect 1614 2132 1628 2184
rect 1680 2132 1694 2184
rect 1358 1644 1438 1658
rect 1358 1592 1372 1644
rect 1424 1592 1438 1644
rect 1358 1578 1438 1592
rect -40 1424 1454 1438
rect -40 1415 20 1424
rect 260 1415 1454 1424
rect -40 1381 -20 1415
rect 1434 1381 1454 1415
rect -40 1372 20 1381
rect 260 1372 1454 1381
rect -40 1358 1454 1372
rect 1101 1024 1181 1038
rect 1101 972 1115 1024
rect 1167 972 1181 1024
rect 1101 958 1181 972
rect 780 844 860 858
rect 780 818 794 844
rect 774 792 794 818
rect 846 818 860 844
rect 846 792 866 818
rect 68 664 148 678
rect 68 638 82 664
rect 62 612 82 638
rect 134 638 148 664
rect 424 664 504 678
rect 424 638 438 664
rect 134 612 154 638
rect 62 268 154 612
rect 418 612 438 638
rect 490 638 504 664
rect 490 612 510 638
rect 418 268 510 612
rect 774 468 866 792
rect 1111 268 1171 958
rect 1614 844 1694 2132
rect 1614 792 1628 844
rect 1680 792 1694 844
rect 6 -880 52 0
rect 164 -120 210 0
rect 164 -134 244 -120
rect 164 -186 178 -134
rect 230 -186 244 -134
rect 164 -200 244 -186
rect 362 -880 408 0
rect 520 -300 566 0
rect 520 -314 600 -300
rect 520 -366 534 -314
rect 586 -366 600 -314
rect 520 -380 600 -366
rect 718 -880 764 0
rect 876 -480 922 0
rect 876 -494 956 -480
rect 876 -546 890 -494
rect 942 -546 956 -494
rect 876 -560 956 -546
rect 1074 -880 1124 0
rect 1158 -660 1208 0
rect 1614 -134 1694 792
rect 1614 -186 1628 -134
rect 1680 -186 1694 -134
rect 1614 -200 1694 -186
rect 1814 2004 1894 2018
rect 1814 1952 1828 2004
rect 1880 1952 1894 2004
rect 1814 664 1894 1952
rect 1814 612 1828 664
rect 1880 612 1894 664
rect 1814 -314 1894 612
rect 1814 -366 1828 -314
rect 1880 -366 1894 -314
rect 1814 -380 1894 -366
rect 2014 1824 2094 3879
rect 2014 1772 2028 1824
rect 2080 1772 2094 1824
rect 2014 1024 2094 1772
rect 2014 972 2028 1024
rect 2080 972 2094 1024
rect 2014 -494 2094 972
rect 2014 -546 2028 -494
rect 2080 -546 2094 -494
rect 2014 -560 2094 -546
rect 2214 1644 2294 1658
rect 2214 1592 2228 1644
rect 2280 1592 2294 1644
rect 1158 -674 1238 -660
rect 1158 -726 1172 -674
rect 1224 -726 1238 -674
rect 1158 -740 1238 -726
rect 2214 -674 2294 1592
rect 2214 -726 2228 -674
rect 2280 -726 2294 -674
rect 2214 -740 2294 -726
rect -40 -894 1254 -880
rect -40 -903 20 -894
rect 260 -903 1254 -894
rect -40 -937 -20 -903
rect 1234 -937 1254 -903
rect -40 -946 20 -937
rect 260 -946 1254 -937
rect -40 -960 1254 -946
<< via1 >>
rect 1315 3879 1367 3931
rect 2028 3879 2080 3931
rect 994 3699 1046 3751
rect 588 3519 640 3571
rect 132 3339 184 3391
rect 278 2132 330 2184
rect 734 1952 786 2004
rect 1090 1772 1142 1824
rect 1628 2132 1680 2184
rect 1372 1592 1424 1644
rect 20 1415 260 1424
rect 20 1381 260 1415
rect 20 1372 260 1381
rect 1115 972 1167 1024
rect 794 792 846 844
rect 82 612 134 664
rect 438 612 490 664
rect 1628 792 1680 844
rect 178 -186 230 -134
rect 534 -366 586 -314
rect 890 -546 942 -494
rect 1628 -186 1680 -134
rect 1828 1952 1880 2004
rect 1828 612 1880 664
rect 1828 -366 1880 -314
rect 2028 1772 2080 1824
rect 2028 972 2080 1024
rect 2028 -546 2080 -494
rect 2228 1592 2280 1644
rect 1172 -726 1224 -674
rect 2228 -726 2280 -674
rect 20 -903 260 -894
rect 20 -937 260 -903
rect 20 -946 260 -937
<< metal2 >>
rect 1301 3931 1381 3945
rect 1301 3925 1315 3931
rect 1291 3885 1315 3925
rect 1301 3879 1315 3885
rect 1367 3925 1381 3931
rect 2014 3931 2094 3945
rect 2014 3925 2028 3931
rect 1367 3885 2028 3925
rect 1367 3879 1381 3885
rect 1301 3865 1381 3879
rect 2014 3879 2028 3885
rect 2080 3925 2094 3931
rect 2080 3885 2554 3925
rect 2080 3879 2094 3885
rect 2014 3865 2094 3879
rect 980 3751 1060 3765
rect 980 3745 994 3751
rect 954 3705 994 3745
rect 980 3699 994 3705
rect 1046 3745 1060 3751
rect 1046 3705 2554 3745
rect 1046 3699 1060 3705
rect 980 3685 1060 3699
rect 574 3571 654 3585
rect 574 3565 588 3571
rect 498 3525 588 3565
rect 574 3519 588 3525
rect 640 3565 654 3571
rect 640 3525 2554 3565
rect 640 3519 654 3525
rect 574 3505 654 3519
rect 118 3391 198 3405
rect 118 3385 132 3391
rect 42 3345 132 3385
rect 118 3339 132 3345
rect 184 3385 198 3391
rect 184 3345 2554 3385
rect 184 3339 198 3345
rect 118 3325 198 3339
rect 264 2184 344 2198
rect 264 2178 278 2184
rect 244 2138 278 2178
rect 264 2132 278 2138
rect 330 2178 344 2184
rect 1614 2184 1694 2198
rect 1614 2178 1628 2184
rect 330 2138 1628 2178
rect 330 2132 344 2138
rect 264 2118 344 2132
rect 1614 2132 1628 2138
rect 1680 2178 1694 2184
rect 1680 2138 2554 2178
rect 1680 2132 1694 2138
rect 1614 2118 1694 2132
rect 720 2004 800 2018
rect 720 1998 734 2004
rect 700 1958 734 1998
rect 720 1952 734 1958
rect 786 1998 800 2004
rect 1814 2004 1894 2018
rect 1814 1998 1828 2004
rect 786 1958 1828 1998
rect 786 1952 800 1958
rect 720 1938 800 1952
rect 1814 1952 1828 1958
rect 1880 1998 1894 2004
rect 1880 1958 2554 1998
rect 1880 1952 1894 1958
rect 1814 1938 1894 1952
rect 1076 1824 1156 1838
rect 1076 1818 1090 1824
rect 1056 1778 1090 1818
rect 1076 1772 1090 1778
rect 1142 1818 1156 1824
rect 2014 1824 2094 1838
rect 2014 1818 2028 1824
rect 1142 1778 2028 1818
rect 1142 1772 1156 1778
rect 1076 1758 1156 1772
rect 2014 1772 2028 1778
rect 2080 1818 2094 1824
rect 2080 1778 2554 1818
rect 2080 1772 2094 1778
rect 2014 1758 2094 1772
rect 1358 1644 1438 1658
rect 1358 1638 1372 1644
rect 1338 1598 1372 1638
rect 1358 1592 1372 1598
rect 1424 1638 1438 1644
rect 2214 1644 2294 1658
rect 2214 1638 2228 1644
rect 1424 1598 2228 1638
rect 1424 1592 1438 1598
rect 1358 1578 1438 1592
rect 2214 1592 2228 1598
rect 2280 1638 2294 1644
rect 2280 1598 2554 1638
rect 2280 1592 2294 1598
rect 2214 1578 2294 1592
rect -100 1424 2554 1438
rect -100 1372 20 1424
rect 260 1372 2554 1424
rect -100 1358 2554 1372
rect 1101 1024 1181 1038
rect 1101 1018 1115 1024
rect 1091 978 1115 1018
rect 1101 972 1115 978
rect 1167 1018 1181 1024
rect 2014 1024 2094 1038
rect 2014 1018 2028 1024
rect 1167 978 2028 1018
rect 1167 972 1181 978
rect 1101 958 1181 972
rect 2014 972 2028 978
rect 2080 1018 2094 1024
rect 2080 978 2554 1018
rect 2080 972 2094 978
rect 2014 958 2094 972
rect 780 844 860 858
rect 780 838 794 844
rect 754 798 794 838
rect 780 792 794 798
rect 846 838 860 844
rect 1614 844 1694 858
rect 1614 838 1628 844
rect 846 798 1628 838
rect 846 792 860 798
rect 780 778 860 792
rect 1614 792 1628 798
rect 1680 838 1694 844
rect 1680 798 2554 838
rect 1680 792 1694 798
rect 1614 778 1694 792
rect 68 664 148 678
rect 68 658 82 664
rect 42 618 82 658
rect 68 612 82 618
rect 134 658 148 664
rect 424 664 504 678
rect 424 658 438 664
rect 134 618 438 658
rect 134 612 148 618
rect 68 598 148 612
rect 424 612 438 618
rect 490 658 504 664
rect 1814 664 1894 678
rect 1814 658 1828 664
rect 490 618 1828 658
rect 490 612 504 618
rect 424 598 504 612
rect 1814 612 1828 618
rect 1880 658 1894 664
rect 1880 618 2554 658
rect 1880 612 1894 618
rect 1814 598 1894 612
rect 164 -134 244 -120
rect 164 -140 178 -134
rect 144 -180 178 -140
rect 164 -186 178 -180
rect 230 -140 244 -134
rect 1614 -134 1694 -120
rect 1614 -140 1628 -134
rect 230 -180 1628 -140
rect 230 -186 244 -180
rect 164 -200 244 -186
rect 1614 -186 1628 -180
rect 1680 -140 1694 -134
rect 1680 -180 2554 -140
rect 1680 -186 1694 -180
rect 1614 -200 1694 -186
rect 520 -314 600 -300
rect 520 -320 534 -314
rect 500 -360 534 -320
rect 520 -366 534 -360
rect 586 -320 600 -314
rect 1814 -314 1894 -300
rect 1814 -320 1828 -314
rect 586 -360 1828 -320
rect 586 -366 600 -360
rect 520 -380 600 -366
rect 1814 -366 1828 -360
rect 1880 -320 1894 -314
rect 1880 -360 2554 -320
rect 1880 -366 1894 -360
rect 1814 -380 1894 -366
rect 876 -494 956 -480
rect 876 -500 890 -494
rect 856 -540 890 -500
rect 876 -546 890 -540
rect 942 -500 956 -494
rect 2014 -494 2094 -480
rect 2014 -500 2028 -494
rect 942 -540 2028 -500
rect 942 -546 956 -540
rect 876 -560 956 -546
rect 2014 -546 2028 -540
rect 2080 -500 2094 -494
rect 2080 -540 2554 -500
rect 2080 -546 2094 -540
rect 2014 -560 2094 -546
rect 1158 -674 1238 -660
rect 1158 -680 1172 -674
rect 1138 -720 1172 -680
rect 1158 -726 1172 -720
rect 1224 -680 1238 -674
rect 2214 -674 2294 -660
rect 2214 -680 2228 -674
rect 1224 -720 2228 -680
rect 1224 -726 1238 -720
rect 1158 -740 1238 -726
rect 2214 -726 2228 -720
rect 2280 -680 2294 -674
rect 2280 -720 2554 -680
rect 2280 -726 2294 -720
rect 2214 -740 2294 -726
rect -100 -894 2554 -880
rect -100 -946 20 -894
rect 260 -946 2554 -894
rect -100 -960 2554 -946
use sky130_fd_pr__nfet_01v8_68AS9P  XMN19_1
timestamp 0
transform 1 0 108 0 1 131
box -108 -157 108 157
use sky130_fd_pr__nfet_01v8_68AS9P  XMN19R_1
timestamp 0
transform 1 0 464 0 1 131
box -108 -157 108 157
use sky130_fd_pr__nfet_01v8_H9AJ9T  XMN20_1
timestamp 0
transform 1 0 820 0 1 231
box -108 -257 108 257
use sky130_fd_pr__nfet_01v8_9CZFHV  XMN23_1
timestamp 0
transform 1 0 1141 0 1 131
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_2Y6384  XMP18_1
timestamp 0
transform 1 0 158 0 1 2504
box -194 -248 194 214
use sky130_fd_pr__pfet_01v8_2Y6384  XMP18R_1
timestamp 0
transform 1 0 614 0 1 2504
box -194 -248 194 214
use sky130_fd_pr__pfet_01v8_JYHUW4  XMP21_1
timestamp 0
transform 1 0 1020 0 1 2754
box -144 -498 144 464
use sky130_fd_pr__pfet_01v8_KCE4QQ  XMP22_1
timestamp 0
transform 1 0 1341 0 1 2554
box -109 -298 109 264
<< labels >>
flabel metal2 2474 1358 2554 1438 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 2474 -960 2554 -880 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 2474 3345 2554 3385 0 FreeSans 320 0 0 0 in
port 3 nsew
flabel metal2 2474 3525 2554 3565 0 FreeSans 320 0 0 0 ref
port 4 nsew
flabel metal2 2474 3705 2554 3745 0 FreeSans 320 0 0 0 pb
port 5 nsew
flabel metal2 2474 -720 2554 -680 0 FreeSans 320 0 0 0 out
port 6 nsew
flabel metal2 2474 -180 2554 -140 0 FreeSans 320 0 0 0 n1
flabel metal2 2474 -360 2554 -320 0 FreeSans 320 0 0 0 r
flabel metal2 2474 -540 2554 -500 0 FreeSans 320 0 0 0 n2
<< properties >>
string hk_ports vdd 6.989999999999999 vss -4.6000000000000005 in 16.825 ref 17.724999999999998 pb 18.625 out -3.5000000000000004
string hk_xb 12.77
<< end >>
