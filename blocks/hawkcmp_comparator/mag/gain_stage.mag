magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -194 5265 2406 5285
rect -220 4985 3614 5265
rect -906 4965 3614 4985
rect -932 4685 3614 4965
rect -1227 4665 3614 4685
rect -1237 4498 3614 4665
rect -1460 58 3614 4498
rect -1260 -80 3614 58
rect -1320 -100 3614 -80
rect -1360 -2700 3614 -100
rect -1320 -2720 2534 -2700
<< nwell >>
rect -200 1318 1414 3238
<< psubdiff >>
rect -60 -1383 1274 -1340
rect -60 -1417 -20 -1383
rect 1234 -1417 1274 -1383
rect -60 -1460 1274 -1417
<< nsubdiff >>
rect -60 1455 1274 1498
rect -60 1421 -20 1455
rect 1234 1421 1274 1455
rect -60 1378 1274 1421
<< psubdiffcont >>
rect -20 -1417 1234 -1383
<< nsubdiffcont >>
rect -20 1421 1234 1455
<< locali >>
rect -40 1455 1254 1472
rect -40 1421 -20 1455
rect 1234 1421 1254 1455
rect -40 1404 1254 1421
rect -40 -1383 1254 -1366
rect -40 -1417 -20 -1383
rect 1234 -1417 1254 -1383
rect -40 -1434 1254 -1417
<< viali >>
rect -20 1421 1234 1455
rect -20 -1417 1234 -1383
<< metal1 >>
rect 1066 4011 1146 4025
rect 1066 3985 1080 4011
rect 1060 3959 1080 3985
rect 1132 3985 1146 4011
rect 1132 3959 1152 3985
rect 354 3711 434 3725
rect 354 3685 368 3711
rect 348 3659 368 3685
rect 420 3685 434 3711
rect 710 3711 790 3725
rect 710 3685 724 3711
rect 420 3659 440 3685
rect 33 3411 113 3425
rect 33 3359 47 3411
rect 99 3359 113 3411
rect 33 3345 113 3359
rect 43 3115 103 3345
rect 348 3215 440 3659
rect 704 3659 724 3685
rect 776 3685 790 3711
rect 776 3659 796 3685
rect 704 3215 796 3659
rect 1060 3215 1152 3959
rect 1814 3411 1894 3425
rect 1814 3359 1828 3411
rect 1880 3359 1894 3411
rect 6 1478 52 2838
rect 94 2718 140 2838
rect 94 2704 174 2718
rect 94 2652 108 2704
rect 160 2652 174 2704
rect 94 2638 174 2652
rect 292 1478 338 2838
rect 450 2418 496 2838
rect 450 2404 530 2418
rect 450 2352 464 2404
rect 516 2352 530 2404
rect 450 2338 530 2352
rect 648 1478 694 2838
rect 806 2118 852 2838
rect 806 2104 886 2118
rect 806 2052 820 2104
rect 872 2052 886 2104
rect 806 2038 886 2052
rect 1004 1478 1050 2838
rect 1162 1818 1208 2838
rect 1414 2704 1494 2718
rect 1414 2652 1428 2704
rect 1480 2652 1494 2704
rect 1162 1804 1242 1818
rect 1162 1752 1176 1804
rect 1228 1752 1242 1804
rect 1162 1738 1242 1752
rect -40 1464 1254 1478
rect -40 1455 20 1464
rect 260 1455 1254 1464
rect -40 1421 -20 1455
rect 1234 1421 1254 1455
rect -40 1412 20 1421
rect 260 1412 1254 1421
rect -40 1398 1254 1412
rect 710 1064 790 1078
rect 710 1038 724 1064
rect 704 1012 724 1038
rect 776 1038 790 1064
rect 776 1012 796 1038
rect 354 764 434 778
rect 354 738 368 764
rect 348 712 368 738
rect 420 738 434 764
rect 420 712 440 738
rect 33 464 113 478
rect 33 412 47 464
rect 99 412 113 464
rect 33 398 113 412
rect 43 168 103 398
rect 348 268 440 712
rect 704 268 796 1012
rect 1066 764 1146 778
rect 1066 738 1080 764
rect 1060 712 1080 738
rect 1132 738 1146 764
rect 1132 712 1152 738
rect 1060 268 1152 712
rect 6 -1360 52 0
rect 94 -120 140 0
rect 94 -134 174 -120
rect 94 -186 108 -134
rect 160 -186 174 -134
rect 94 -200 174 -186
rect 292 -1360 338 0
rect 450 -420 496 0
rect 450 -434 530 -420
rect 450 -486 464 -434
rect 516 -486 530 -434
rect 450 -500 530 -486
rect 648 -1360 694 0
rect 806 -720 852 0
rect 806 -734 886 -720
rect 806 -786 820 -734
rect 872 -786 886 -734
rect 806 -800 886 -786
rect 1004 -1360 1050 0
rect 1162 -1020 1208 0
rect 1414 -134 1494 2652
rect 1814 2404 1894 3359
rect 1814 2352 1828 2404
rect 1880 2352 1894 2404
rect 1414 -186 1428 -134
rect 1480 -186 1494 -134
rect 1414 -200 1494 -186
rect 1614 2104 1694 2118
rect 1614 2052 1628 2104
rect 1680 2052 1694 2104
rect 1614 764 1694 2052
rect 1614 712 1628 764
rect 1680 712 1694 764
rect 1614 -434 1694 712
rect 1614 -486 1628 -434
rect 1680 -486 1694 -434
rect 1614 -500 1694 -486
rect 1814 464 1894 2352
rect 1814 412 1828 464
rect 1880 412 1894 464
rect 1814 -734 1894 412
rect 1814 -786 1828 -734
rect 1880 -786 1894 -734
rect 1814 -800 1894 -786
rect 2014 1804 2094 1818
rect 2014 1752 2028 1804
rect 2080 1752 2094 1804
rect 2014 1064 2094 1752
rect 2014 1012 2028 1064
rect 2080 1012 2094 1064
rect 1162 -1034 1242 -1020
rect 1162 -1086 1176 -1034
rect 1228 -1086 1242 -1034
rect 1162 -1100 1242 -1086
rect 2014 -1034 2094 1012
rect 2014 -1086 2028 -1034
rect 2080 -1086 2094 -1034
rect 2014 -1100 2094 -1086
rect -40 -1374 1254 -1360
rect -40 -1383 20 -1374
rect 260 -1383 1254 -1374
rect -40 -1417 -20 -1383
rect 1234 -1417 1254 -1383
rect -40 -1426 20 -1417
rect 260 -1426 1254 -1417
rect -40 -1440 1254 -1426
<< via1 >>
rect 1080 3959 1132 4011
rect 368 3659 420 3711
rect 47 3359 99 3411
rect 724 3659 776 3711
rect 1828 3359 1880 3411
rect 108 2652 160 2704
rect 464 2352 516 2404
rect 820 2052 872 2104
rect 1428 2652 1480 2704
rect 1176 1752 1228 1804
rect 20 1455 260 1464
rect 20 1421 260 1455
rect 20 1412 260 1421
rect 724 1012 776 1064
rect 368 712 420 764
rect 47 412 99 464
rect 1080 712 1132 764
rect 108 -186 160 -134
rect 464 -486 516 -434
rect 820 -786 872 -734
rect 1828 2352 1880 2404
rect 1428 -186 1480 -134
rect 1628 2052 1680 2104
rect 1628 712 1680 764
rect 1628 -486 1680 -434
rect 1828 412 1880 464
rect 1828 -786 1880 -734
rect 2028 1752 2080 1804
rect 2028 1012 2080 1064
rect 1176 -1086 1228 -1034
rect 2028 -1086 2080 -1034
rect 20 -1383 260 -1374
rect 20 -1417 260 -1383
rect 20 -1426 260 -1417
<< metal2 >>
rect 1066 4011 1146 4025
rect 1066 4005 1080 4011
rect 1040 3965 1080 4005
rect 1066 3959 1080 3965
rect 1132 4005 1146 4011
rect 1132 3965 2354 4005
rect 1132 3959 1146 3965
rect 1066 3945 1146 3959
rect 354 3711 434 3725
rect 354 3705 368 3711
rect 328 3665 368 3705
rect 354 3659 368 3665
rect 420 3705 434 3711
rect 710 3711 790 3725
rect 710 3705 724 3711
rect 420 3665 724 3705
rect 420 3659 434 3665
rect 354 3645 434 3659
rect 710 3659 724 3665
rect 776 3705 790 3711
rect 776 3665 2354 3705
rect 776 3659 790 3665
rect 710 3645 790 3659
rect 33 3411 113 3425
rect 33 3405 47 3411
rect 23 3365 47 3405
rect 33 3359 47 3365
rect 99 3405 113 3411
rect 1814 3411 1894 3425
rect 1814 3405 1828 3411
rect 99 3365 1828 3405
rect 99 3359 113 3365
rect 33 3345 113 3359
rect 1814 3359 1828 3365
rect 1880 3405 1894 3411
rect 1880 3365 2354 3405
rect 1880 3359 1894 3365
rect 1814 3345 1894 3359
rect 94 2704 174 2718
rect 94 2698 108 2704
rect 74 2658 108 2698
rect 94 2652 108 2658
rect 160 2698 174 2704
rect 1414 2704 1494 2718
rect 1414 2698 1428 2704
rect 160 2658 1428 2698
rect 160 2652 174 2658
rect 94 2638 174 2652
rect 1414 2652 1428 2658
rect 1480 2698 1494 2704
rect 1480 2658 2354 2698
rect 1480 2652 1494 2658
rect 1414 2638 1494 2652
rect 450 2404 530 2418
rect 450 2398 464 2404
rect 430 2358 464 2398
rect 450 2352 464 2358
rect 516 2398 530 2404
rect 1814 2404 1894 2418
rect 1814 2398 1828 2404
rect 516 2358 1828 2398
rect 516 2352 530 2358
rect 450 2338 530 2352
rect 1814 2352 1828 2358
rect 1880 2398 1894 2404
rect 1880 2358 2354 2398
rect 1880 2352 1894 2358
rect 1814 2338 1894 2352
rect 806 2104 886 2118
rect 806 2098 820 2104
rect 786 2058 820 2098
rect 806 2052 820 2058
rect 872 2098 886 2104
rect 1614 2104 1694 2118
rect 1614 2098 1628 2104
rect 872 2058 1628 2098
rect 872 2052 886 2058
rect 806 2038 886 2052
rect 1614 2052 1628 2058
rect 1680 2098 1694 2104
rect 1680 2058 2354 2098
rect 1680 2052 1694 2058
rect 1614 2038 1694 2052
rect 1162 1804 1242 1818
rect 1162 1798 1176 1804
rect 1142 1758 1176 1798
rect 1162 1752 1176 1758
rect 1228 1798 1242 1804
rect 2014 1804 2094 1818
rect 2014 1798 2028 1804
rect 1228 1758 2028 1798
rect 1228 1752 1242 1758
rect 1162 1738 1242 1752
rect 2014 1752 2028 1758
rect 2080 1798 2094 1804
rect 2080 1758 2354 1798
rect 2080 1752 2094 1758
rect 2014 1738 2094 1752
rect -100 1464 2354 1478
rect -100 1412 20 1464
rect 260 1412 2354 1464
rect -100 1398 2354 1412
rect 710 1064 790 1078
rect 710 1058 724 1064
rect 684 1018 724 1058
rect 710 1012 724 1018
rect 776 1058 790 1064
rect 2014 1064 2094 1078
rect 2014 1058 2028 1064
rect 776 1018 2028 1058
rect 776 1012 790 1018
rect 710 998 790 1012
rect 2014 1012 2028 1018
rect 2080 1058 2094 1064
rect 2080 1018 2354 1058
rect 2080 1012 2094 1018
rect 2014 998 2094 1012
rect 354 764 434 778
rect 354 758 368 764
rect 328 718 368 758
rect 354 712 368 718
rect 420 758 434 764
rect 1066 764 1146 778
rect 1066 758 1080 764
rect 420 718 1080 758
rect 420 712 434 718
rect 354 698 434 712
rect 1066 712 1080 718
rect 1132 758 1146 764
rect 1614 764 1694 778
rect 1614 758 1628 764
rect 1132 718 1628 758
rect 1132 712 1146 718
rect 1066 698 1146 712
rect 1614 712 1628 718
rect 1680 758 1694 764
rect 1680 718 2354 758
rect 1680 712 1694 718
rect 1614 698 1694 712
rect 33 464 113 478
rect 33 458 47 464
rect 23 418 47 458
rect 33 412 47 418
rect 99 458 113 464
rect 1814 464 1894 478
rect 1814 458 1828 464
rect 99 418 1828 458
rect 99 412 113 418
rect 33 398 113 412
rect 1814 412 1828 418
rect 1880 458 1894 464
rect 1880 418 2354 458
rect 1880 412 1894 418
rect 1814 398 1894 412
rect 94 -134 174 -120
rect 94 -140 108 -134
rect 74 -180 108 -140
rect 94 -186 108 -180
rect 160 -140 174 -134
rect 1414 -134 1494 -120
rect 1414 -140 1428 -134
rect 160 -180 1428 -140
rect 160 -186 174 -180
rect 94 -200 174 -186
rect 1414 -186 1428 -180
rect 1480 -140 1494 -134
rect 1480 -180 2354 -140
rect 1480 -186 1494 -180
rect 1414 -200 1494 -186
rect 450 -434 530 -420
rect 450 -440 464 -434
rect 430 -480 464 -440
rect 450 -486 464 -480
rect 516 -440 530 -434
rect 1614 -434 1694 -420
rect 1614 -440 1628 -434
rect 516 -480 1628 -440
rect 516 -486 530 -480
rect 450 -500 530 -486
rect 1614 -486 1628 -480
rect 1680 -440 1694 -434
rect 1680 -480 2354 -440
rect 1680 -486 1694 -480
rect 1614 -500 1694 -486
rect 806 -734 886 -720
rect 806 -740 820 -734
rect 786 -780 820 -740
rect 806 -786 820 -780
rect 872 -740 886 -734
rect 1814 -734 1894 -720
rect 1814 -740 1828 -734
rect 872 -780 1828 -740
rect 872 -786 886 -780
rect 806 -800 886 -786
rect 1814 -786 1828 -780
rect 1880 -740 1894 -734
rect 1880 -780 2354 -740
rect 1880 -786 1894 -780
rect 1814 -800 1894 -786
rect 1162 -1034 1242 -1020
rect 1162 -1040 1176 -1034
rect 1142 -1080 1176 -1040
rect 1162 -1086 1176 -1080
rect 1228 -1040 1242 -1034
rect 2014 -1034 2094 -1020
rect 2014 -1040 2028 -1034
rect 1228 -1080 2028 -1040
rect 1228 -1086 1242 -1080
rect 1162 -1100 1242 -1086
rect 2014 -1086 2028 -1080
rect 2080 -1040 2094 -1034
rect 2080 -1080 2354 -1040
rect 2080 -1086 2094 -1080
rect 2014 -1100 2094 -1086
rect -100 -1374 2354 -1360
rect -100 -1426 20 -1374
rect 260 -1426 2354 -1374
rect -100 -1440 2354 -1426
use sky130_fd_pr__nfet_01v8_68AS9P  XMN19_1
timestamp 0
transform 1 0 1106 0 1 131
box -108 -157 108 157
use sky130_fd_pr__nfet_01v8_68AS9P  XMN19R_1
timestamp 0
transform 1 0 394 0 1 131
box -108 -157 108 157
use sky130_fd_pr__nfet_01v8_68AS9P  XMN20_1
timestamp 0
transform 1 0 750 0 1 131
box -108 -157 108 157
use sky130_fd_pr__nfet_01v8_TN5MY5  XMN23_1
timestamp 0
transform 1 0 73 0 1 81
box -73 -107 73 107
use sky130_fd_pr__pfet_01v8_QMADAS  XMP18_1
timestamp 0
transform 1 0 1106 0 1 3024
box -144 -248 144 214
use sky130_fd_pr__pfet_01v8_QMADAS  XMP18R_1
timestamp 0
transform 1 0 750 0 1 3024
box -144 -248 144 214
use sky130_fd_pr__pfet_01v8_QMADAS  XMP21_1
timestamp 0
transform 1 0 394 0 1 3024
box -144 -248 144 214
use sky130_fd_pr__pfet_01v8_K449PQ  XMP22_1
timestamp 0
transform 1 0 73 0 1 2974
box -109 -198 109 164
<< labels >>
flabel metal2 2274 1398 2354 1478 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 2274 -1440 2354 -1360 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 2274 3965 2354 4005 0 FreeSans 320 0 0 0 in
port 3 nsew
flabel metal2 2274 3665 2354 3705 0 FreeSans 320 0 0 0 ref
port 4 nsew
flabel metal2 2274 -180 2354 -140 0 FreeSans 320 0 0 0 out
port 5 nsew
flabel metal2 2274 -480 2354 -440 0 FreeSans 320 0 0 0 r
flabel metal2 2274 -780 2354 -740 0 FreeSans 320 0 0 0 n2
flabel metal2 2274 -1080 2354 -1040 0 FreeSans 320 0 0 0 n1
<< properties >>
string hk_ports vdd 7.189999999999999 vss -7.0 in 19.924999999999997 ref 18.424999999999997 out -0.8
string hk_xb 11.77
<< end >>
