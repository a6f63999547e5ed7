magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -194 5065 2406 5085
rect -220 4785 3614 5065
rect -906 4765 3614 4785
rect -932 4485 3614 4765
rect -1227 4465 3614 4485
rect -1237 4298 3614 4465
rect -1460 -42 3614 4298
rect -1260 -80 3614 -42
rect -1320 -100 3614 -80
rect -1360 -2700 3614 -100
rect -1320 -2720 2534 -2700
<< nwell >>
rect -200 1218 1414 3038
<< psubdiff >>
rect -60 -1383 1274 -1340
rect -60 -1417 -20 -1383
rect 1234 -1417 1274 -1383
rect -60 -1460 1274 -1417
<< nsubdiff >>
rect -60 1355 1274 1398
rect -60 1321 -20 1355
rect 1234 1321 1274 1355
rect -60 1278 1274 1321
<< psubdiffcont >>
rect -20 -1417 1234 -1383
<< nsubdiffcont >>
rect -20 1321 1234 1355
<< locali >>
rect -40 1355 1254 1372
rect -40 1321 -20 1355
rect 1234 1321 1254 1355
rect -40 1304 1254 1321
rect -40 -1383 1254 -1366
rect -40 -1417 -20 -1383
rect 1234 -1417 1254 -1383
rect -40 -1434 1254 -1417
<< viali >>
rect -20 1321 1234 1355
rect -20 -1417 1234 -1383
<< metal1 >>
rect 1066 3811 1146 3825
rect 1066 3785 1080 3811
rect 1060 3759 1080 3785
rect 1132 3785 1146 3811
rect 1132 3759 1152 3785
rect 354 3511 434 3525
rect 354 3485 368 3511
rect 348 3459 368 3485
rect 420 3485 434 3511
rect 710 3511 790 3525
rect 710 3485 724 3511
rect 420 3459 440 3485
rect 33 3211 113 3225
rect 33 3159 47 3211
rect 99 3159 113 3211
rect 33 3145 113 3159
rect 43 3015 103 3145
rect 348 2965 440 3459
rect 704 3459 724 3485
rect 776 3485 790 3511
rect 776 3459 796 3485
rect 704 2965 796 3459
rect 1060 2965 1152 3759
rect 1814 3211 1894 3225
rect 1814 3159 1828 3211
rect 1880 3159 1894 3211
rect 6 1378 52 2738
rect 94 2618 140 2738
rect 94 2604 174 2618
rect 94 2552 108 2604
rect 160 2552 174 2604
rect 94 2538 174 2552
rect 292 1378 338 2738
rect 450 2318 496 2738
rect 450 2304 530 2318
rect 450 2252 464 2304
rect 516 2252 530 2304
rect 450 2238 530 2252
rect 648 1378 694 2738
rect 806 2018 852 2738
rect 806 2004 886 2018
rect 806 1952 820 2004
rect 872 1952 886 2004
rect 806 1938 886 1952
rect 1004 1378 1050 2738
rect 1162 1718 1208 2738
rect 1414 2604 1494 2618
rect 1414 2552 1428 2604
rect 1480 2552 1494 2604
rect 1162 1704 1242 1718
rect 1162 1652 1176 1704
rect 1228 1652 1242 1704
rect 1162 1638 1242 1652
rect -40 1364 1254 1378
rect -40 1355 20 1364
rect 260 1355 1254 1364
rect -40 1321 -20 1355
rect 1234 1321 1254 1355
rect -40 1312 20 1321
rect 260 1312 1254 1321
rect -40 1298 1254 1312
rect 710 964 790 978
rect 710 938 724 964
rect 704 912 724 938
rect 776 938 790 964
rect 776 912 796 938
rect 354 664 434 678
rect 354 638 368 664
rect 348 612 368 638
rect 420 638 434 664
rect 420 612 440 638
rect 33 364 113 378
rect 33 312 47 364
rect 99 312 113 364
rect 33 298 113 312
rect 43 168 103 298
rect 348 168 440 612
rect 704 168 796 912
rect 1066 664 1146 678
rect 1066 638 1080 664
rect 1060 612 1080 638
rect 1132 638 1146 664
rect 1132 612 1152 638
rect 1060 168 1152 612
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
rect 1414 -134 1494 2552
rect 1814 2304 1894 3159
rect 1814 2252 1828 2304
rect 1880 2252 1894 2304
rect 1414 -186 1428 -134
rect 1480 -186 1494 -134
rect 1414 -200 1494 -186
rect 1614 2004 1694 2018
rect 1614 1952 1628 2004
rect 1680 1952 1694 2004
rect 1614 664 1694 1952
rect 1614 612 1628 664
rect 1680 612 1694 664
rect 1614 -434 1694 612
rect 1614 -486 1628 -434
rect 1680 -486 1694 -434
rect 1614 -500 1694 -486
rect 1814 364 1894 2252
rect 1814 312 1828 364
rect 1880 312 1894 364
rect 1814 -734 1894 312
rect 1814 -786 1828 -734
rect 1880 -786 1894 -734
rect 1814 -800 1894 -786
rect 2014 1704 2094 1718
rect 2014 1652 2028 1704
rect 2080 1652 2094 1704
rect 2014 964 2094 1652
rect 2014 912 2028 964
rect 2080 912 2094 964
rect 1162 -1034 1242 -1020
rect 1162 -1086 1176 -1034
rect 1228 -1086 1242 -1034
rect 1162 -1100 1242 -1086
rect 2014 -1034 2094 912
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
rect 1080 3759 1132 3811
rect 368 3459 420 3511
rect 47 3159 99 3211
rect 724 3459 776 3511
rect 1828 3159 1880 3211
rect 108 2552 160 2604
rect 464 2252 516 2304
rect 820 1952 872 2004
rect 1428 2552 1480 2604
rect 1176 1652 1228 1704
rect 20 1355 260 1364
rect 20 1321 260 1355
rect 20 1312 260 1321
rect 724 912 776 964
rect 368 612 420 664
rect 47 312 99 364
rect 1080 612 1132 664
rect 108 -186 160 -134
rect 464 -486 516 -434
rect 820 -786 872 -734
rect 1828 2252 1880 2304
rect 1428 -186 1480 -134
rect 1628 1952 1680 2004
rect 1628 612 1680 664
rect 1628 -486 1680 -434
rect 1828 312 1880 364
rect 1828 -786 1880 -734
rect 2028 1652 2080 1704
rect 2028 912 2080 964
rect 1176 -1086 1228 -1034
rect 2028 -1086 2080 -1034
rect 20 -1383 260 -1374
rect 20 -1417 260 -1383
rect 20 -1426 260 -1417
<< metal2 >>
rect 1066 3811 1146 3825
rect 1066 3805 1080 3811
rect 1040 3765 1080 3805
rect 1066 3759 1080 3765
rect 1132 3805 1146 3811
rect 1132 3765 2354 3805
rect 1132 3759 1146 3765
rect 1066 3745 1146 3759
rect 354 3511 434 3525
rect 354 3505 368 3511
rect 328 3465 368 3505
rect 354 3459 368 3465
rect 420 3505 434 3511
rect 710 3511 790 3525
rect 710 3505 724 3511
rect 420 3465 724 3505
rect 420 3459 434 3465
rect 354 3445 434 3459
rect 710 3459 724 3465
rect 776 3505 790 3511
rect 776 3465 2354 3505
rect 776 3459 790 3465
rect 710 3445 790 3459
rect 33 3211 113 3225
rect 33 3205 47 3211
rect 23 3165 47 3205
rect 33 3159 47 3165
rect 99 3205 113 3211
rect 1814 3211 1894 3225
rect 1814 3205 1828 3211
rect 99 3165 1828 3205
rect 99 3159 113 3165
rect 33 3145 113 3159
rect 1814 3159 1828 3165
rect 1880 3205 1894 3211
rect 1880 3165 2354 3205
rect 1880 3159 1894 3165
rect 1814 3145 1894 3159
rect 94 2604 174 2618
rect 94 2598 108 2604
rect 74 2558 108 2598
rect 94 2552 108 2558
rect 160 2598 174 2604
rect 1414 2604 1494 2618
rect 1414 2598 1428 2604
rect 160 2558 1428 2598
rect 160 2552 174 2558
rect 94 2538 174 2552
rect 1414 2552 1428 2558
rect 1480 2598 1494 2604
rect 1480 2558 2354 2598
rect 1480 2552 1494 2558
rect 1414 2538 1494 2552
rect 450 2304 530 2318
rect 450 2298 464 2304
rect 430 2258 464 2298
rect 450 2252 464 2258
rect 516 2298 530 2304
rect 1814 2304 1894 2318
rect 1814 2298 1828 2304
rect 516 2258 1828 2298
rect 516 2252 530 2258
rect 450 2238 530 2252
rect 1814 2252 1828 2258
rect 1880 2298 1894 2304
rect 1880 2258 2354 2298
rect 1880 2252 1894 2258
rect 1814 2238 1894 2252
rect 806 2004 886 2018
rect 806 1998 820 2004
rect 786 1958 820 1998
rect 806 1952 820 1958
rect 872 1998 886 2004
rect 1614 2004 1694 2018
rect 1614 1998 1628 2004
rect 872 1958 1628 1998
rect 872 1952 886 1958
rect 806 1938 886 1952
rect 1614 1952 1628 1958
rect 1680 1998 1694 2004
rect 1680 1958 2354 1998
rect 1680 1952 1694 1958
rect 1614 1938 1694 1952
rect 1162 1704 1242 1718
rect 1162 1698 1176 1704
rect 1142 1658 1176 1698
rect 1162 1652 1176 1658
rect 1228 1698 1242 1704
rect 2014 1704 2094 1718
rect 2014 1698 2028 1704
rect 1228 1658 2028 1698
rect 1228 1652 1242 1658
rect 1162 1638 1242 1652
rect 2014 1652 2028 1658
rect 2080 1698 2094 1704
rect 2080 1658 2354 1698
rect 2080 1652 2094 1658
rect 2014 1638 2094 1652
rect -100 1364 2354 1378
rect -100 1312 20 1364
rect 260 1312 2354 1364
rect -100 1298 2354 1312
rect 710 964 790 978
rect 710 958 724 964
rect 684 918 724 958
rect 710 912 724 918
rect 776 958 790 964
rect 2014 964 2094 978
rect 2014 958 2028 964
rect 776 918 2028 958
rect 776 912 790 918
rect 710 898 790 912
rect 2014 912 2028 918
rect 2080 958 2094 964
rect 2080 918 2354 958
rect 2080 912 2094 918
rect 2014 898 2094 912
rect 354 664 434 678
rect 354 658 368 664
rect 328 618 368 658
rect 354 612 368 618
rect 420 658 434 664
rect 1066 664 1146 678
rect 1066 658 1080 664
rect 420 618 1080 658
rect 420 612 434 618
rect 354 598 434 612
rect 1066 612 1080 618
rect 1132 658 1146 664
rect 1614 664 1694 678
rect 1614 658 1628 664
rect 1132 618 1628 658
rect 1132 612 1146 618
rect 1066 598 1146 612
rect 1614 612 1628 618
rect 1680 658 1694 664
rect 1680 618 2354 658
rect 1680 612 1694 618
rect 1614 598 1694 612
rect 33 364 113 378
rect 33 358 47 364
rect 23 318 47 358
rect 33 312 47 318
rect 99 358 113 364
rect 1814 364 1894 378
rect 1814 358 1828 364
rect 99 318 1828 358
rect 99 312 113 318
rect 33 298 113 312
rect 1814 312 1828 318
rect 1880 358 1894 364
rect 1880 318 2354 358
rect 1880 312 1894 318
rect 1814 298 1894 312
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
use sky130_fd_pr__nfet_01v8_98T6HH  XMN19_1
timestamp 0
transform 1 0 1106 0 1 81
box -108 -107 108 107
use sky130_fd_pr__nfet_01v8_98T6HH  XMN19R_1
timestamp 0
transform 1 0 394 0 1 81
box -108 -107 108 107
use sky130_fd_pr__nfet_01v8_98T6HH  XMN20_1
timestamp 0
transform 1 0 750 0 1 81
box -108 -107 108 107
use sky130_fd_pr__nfet_01v8_TN5MY5  XMN23_1
timestamp 0
transform 1 0 73 0 1 81
box -73 -107 73 107
use sky130_fd_pr__pfet_01v8_VJDV2L  XMP18_1
timestamp 0
transform 1 0 1106 0 1 2849
box -144 -173 144 139
use sky130_fd_pr__pfet_01v8_VJDV2L  XMP18R_1
timestamp 0
transform 1 0 750 0 1 2849
box -144 -173 144 139
use sky130_fd_pr__pfet_01v8_VJDV2L  XMP21_1
timestamp 0
transform 1 0 394 0 1 2849
box -144 -173 144 139
use sky130_fd_pr__pfet_01v8_K449PQ  XMP22_1
timestamp 0
transform 1 0 73 0 1 2874
box -109 -198 109 164
<< labels >>
flabel metal2 2274 1298 2354 1378 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 2274 -1440 2354 -1360 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 2274 3765 2354 3805 0 FreeSans 320 0 0 0 in
port 3 nsew
flabel metal2 2274 3465 2354 3505 0 FreeSans 320 0 0 0 ref
port 4 nsew
flabel metal2 2274 -180 2354 -140 0 FreeSans 320 0 0 0 out
port 5 nsew
flabel metal2 2274 -480 2354 -440 0 FreeSans 320 0 0 0 r
flabel metal2 2274 -780 2354 -740 0 FreeSans 320 0 0 0 n2
flabel metal2 2274 -1080 2354 -1040 0 FreeSans 320 0 0 0 n1
<< properties >>
string hk_ports vdd 6.689999999999999 vss -7.0 in 18.924999999999997 ref 17.424999999999997 out -0.8
string hk_xb 11.77
<< end >>
