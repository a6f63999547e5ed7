magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -44 6265 2556 6285
rect -120 5985 3814 6265
rect -500 5965 3814 5985
rect -576 5685 3814 5965
rect -906 5665 3814 5685
rect -932 5385 3814 5665
rect -1227 5365 3814 5385
rect -1237 5198 3814 5365
rect -1460 258 3814 5198
rect -1260 -80 3814 258
rect -1320 -100 3814 -80
rect -1360 -2700 3814 -100
rect -1320 -2720 2534 -2700
<< nwell >>
rect -200 1518 1614 3938
<< psubdiff >>
rect -60 -1383 1274 -1340
rect -60 -1417 -20 -1383
rect 1234 -1417 1274 -1383
rect -60 -1460 1274 -1417
<< nsubdiff >>
rect -60 1655 1474 1698
rect -60 1621 -20 1655
rect 1434 1621 1474 1655
rect -60 1578 1474 1621
<< psubdiffcont >>
rect -20 -1417 1234 -1383
<< nsubdiffcont >>
rect -20 1621 1434 1655
<< locali >>
rect -40 1655 1454 1672
rect -40 1621 -20 1655
rect 1434 1621 1454 1655
rect -40 1604 1454 1621
rect -40 -1383 1254 -1366
rect -40 -1417 -20 -1383
rect 1234 -1417 1254 -1383
rect -40 -1434 1254 -1417
<< viali >>
rect -20 1621 1434 1655
rect -20 -1417 1234 -1383
<< metal1 >>
rect 1216 5011 1296 5025
rect 1216 4985 1230 5011
rect 1160 4959 1230 4985
rect 1282 4985 1296 5011
rect 1282 4959 1352 4985
rect 760 4711 840 4725
rect 760 4685 774 4711
rect 704 4659 774 4685
rect 826 4685 840 4711
rect 826 4659 896 4685
rect 354 4411 434 4425
rect 354 4385 368 4411
rect 348 4359 368 4385
rect 420 4385 434 4411
rect 420 4359 440 4385
rect 33 4111 113 4125
rect 33 4059 47 4111
rect 99 4059 113 4111
rect 33 4045 113 4059
rect 43 3515 103 4045
rect 348 3915 440 4359
rect 704 3415 896 4659
rect 1160 3415 1352 4959
rect 2014 4111 2094 4125
rect 2014 4059 2028 4111
rect 2080 4059 2094 4111
rect 6 1678 52 3038
rect 94 2918 140 3038
rect 94 2904 174 2918
rect 94 2852 108 2904
rect 160 2852 174 2904
rect 94 2838 174 2852
rect 292 1678 338 3038
rect 450 2618 496 3038
rect 450 2604 530 2618
rect 450 2552 464 2604
rect 516 2552 530 2604
rect 450 2538 530 2552
rect 648 1678 694 3038
rect 906 2318 952 3038
rect 906 2304 986 2318
rect 906 2252 920 2304
rect 972 2252 986 2304
rect 906 2238 986 2252
rect 1104 1678 1150 3038
rect 1362 2018 1408 3038
rect 1614 2904 1694 2918
rect 1614 2852 1628 2904
rect 1680 2852 1694 2904
rect 1362 2004 1442 2018
rect 1362 1952 1376 2004
rect 1428 1952 1442 2004
rect 1362 1938 1442 1952
rect -40 1664 1454 1678
rect -40 1655 20 1664
rect 260 1655 1454 1664
rect -40 1621 -20 1655
rect 1434 1621 1454 1655
rect -40 1612 20 1621
rect 260 1612 1454 1621
rect -40 1598 1454 1612
rect 710 1264 790 1278
rect 710 1238 724 1264
rect 704 1212 724 1238
rect 776 1238 790 1264
rect 776 1212 796 1238
rect 354 964 434 978
rect 354 938 368 964
rect 348 912 368 938
rect 420 938 434 964
rect 420 912 440 938
rect 33 664 113 678
rect 33 612 47 664
rect 99 612 113 664
rect 33 598 113 612
rect 43 268 103 598
rect 348 268 440 912
rect 704 468 796 1212
rect 1066 964 1146 978
rect 1066 938 1080 964
rect 1060 912 1080 938
rect 1132 938 1146 964
rect 1132 912 1152 938
rect 1060 268 1152 912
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
rect 1614 -134 1694 2852
rect 2014 2604 2094 4059
rect 2014 2552 2028 2604
rect 2080 2552 2094 2604
rect 1614 -186 1628 -134
rect 1680 -186 1694 -134
rect 1614 -200 1694 -186
rect 1814 2304 1894 2318
rect 1814 2252 1828 2304
rect 1880 2252 1894 2304
rect 1814 964 1894 2252
rect 1814 912 1828 964
rect 1880 912 1894 964
rect 1814 -434 1894 912
rect 1814 -486 1828 -434
rect 1880 -486 1894 -434
rect 1814 -500 1894 -486
rect 2014 664 2094 2552
rect 2014 612 2028 664
rect 2080 612 2094 664
rect 2014 -734 2094 612
rect 2014 -786 2028 -734
rect 2080 -786 2094 -734
rect 2014 -800 2094 -786
rect 2214 2004 2294 2018
rect 2214 1952 2228 2004
rect 2280 1952 2294 2004
rect 2214 1264 2294 1952
rect 2214 1212 2228 1264
rect 2280 1212 2294 1264
rect 1162 -1034 1242 -1020
rect 1162 -1086 1176 -1034
rect 1228 -1086 1242 -1034
rect 1162 -1100 1242 -1086
rect 2214 -1034 2294 1212
rect 2214 -1086 2228 -1034
rect 2280 -1086 2294 -1034
rect 2214 -1100 2294 -1086
rect -40 -1374 1254 -1360
rect -40 -1383 20 -1374
rect 260 -1383 1254 -1374
rect -40 -1417 -20 -1383
rect 1234 -1417 1254 -1383
rect -40 -1426 20 -1417
rect 260 -1426 1254 -1417
rect -40 -1440 1254 -1426
<< via1 >>
rect 1230 4959 1282 5011
rect 774 4659 826 4711
rect 368 4359 420 4411
rect 47 4059 99 4111
rect 2028 4059 2080 4111
rect 108 2852 160 2904
rect 464 2552 516 2604
rect 920 2252 972 2304
rect 1628 2852 1680 2904
rect 1376 1952 1428 2004
rect 20 1655 260 1664
rect 20 1621 260 1655
rect 20 1612 260 1621
rect 724 1212 776 1264
rect 368 912 420 964
rect 47 612 99 664
rect 1080 912 1132 964
rect 108 -186 160 -134
rect 464 -486 516 -434
rect 820 -786 872 -734
rect 2028 2552 2080 2604
rect 1628 -186 1680 -134
rect 1828 2252 1880 2304
rect 1828 912 1880 964
rect 1828 -486 1880 -434
rect 2028 612 2080 664
rect 2028 -786 2080 -734
rect 2228 1952 2280 2004
rect 2228 1212 2280 1264
rect 1176 -1086 1228 -1034
rect 2228 -1086 2280 -1034
rect 20 -1383 260 -1374
rect 20 -1417 260 -1383
rect 20 -1426 260 -1417
<< metal2 >>
rect 1216 5011 1296 5025
rect 1216 5005 1230 5011
rect 1140 4965 1230 5005
rect 1216 4959 1230 4965
rect 1282 5005 1296 5011
rect 1282 4965 2554 5005
rect 1282 4959 1296 4965
rect 1216 4945 1296 4959
rect 760 4711 840 4725
rect 760 4705 774 4711
rect 684 4665 774 4705
rect 760 4659 774 4665
rect 826 4705 840 4711
rect 826 4665 2554 4705
rect 826 4659 840 4665
rect 760 4645 840 4659
rect 354 4411 434 4425
rect 354 4405 368 4411
rect 328 4365 368 4405
rect 354 4359 368 4365
rect 420 4405 434 4411
rect 420 4365 2554 4405
rect 420 4359 434 4365
rect 354 4345 434 4359
rect 33 4111 113 4125
rect 33 4105 47 4111
rect 23 4065 47 4105
rect 33 4059 47 4065
rect 99 4105 113 4111
rect 2014 4111 2094 4125
rect 2014 4105 2028 4111
rect 99 4065 2028 4105
rect 99 4059 113 4065
rect 33 4045 113 4059
rect 2014 4059 2028 4065
rect 2080 4105 2094 4111
rect 2080 4065 2554 4105
rect 2080 4059 2094 4065
rect 2014 4045 2094 4059
rect 94 2904 174 2918
rect 94 2898 108 2904
rect 74 2858 108 2898
rect 94 2852 108 2858
rect 160 2898 174 2904
rect 1614 2904 1694 2918
rect 1614 2898 1628 2904
rect 160 2858 1628 2898
rect 160 2852 174 2858
rect 94 2838 174 2852
rect 1614 2852 1628 2858
rect 1680 2898 1694 2904
rect 1680 2858 2554 2898
rect 1680 2852 1694 2858
rect 1614 2838 1694 2852
rect 450 2604 530 2618
rect 450 2598 464 2604
rect 430 2558 464 2598
rect 450 2552 464 2558
rect 516 2598 530 2604
rect 2014 2604 2094 2618
rect 2014 2598 2028 2604
rect 516 2558 2028 2598
rect 516 2552 530 2558
rect 450 2538 530 2552
rect 2014 2552 2028 2558
rect 2080 2598 2094 2604
rect 2080 2558 2554 2598
rect 2080 2552 2094 2558
rect 2014 2538 2094 2552
rect 906 2304 986 2318
rect 906 2298 920 2304
rect 886 2258 920 2298
rect 906 2252 920 2258
rect 972 2298 986 2304
rect 1814 2304 1894 2318
rect 1814 2298 1828 2304
rect 972 2258 1828 2298
rect 972 2252 986 2258
rect 906 2238 986 2252
rect 1814 2252 1828 2258
rect 1880 2298 1894 2304
rect 1880 2258 2554 2298
rect 1880 2252 1894 2258
rect 1814 2238 1894 2252
rect 1362 2004 1442 2018
rect 1362 1998 1376 2004
rect 1342 1958 1376 1998
rect 1362 1952 1376 1958
rect 1428 1998 1442 2004
rect 2214 2004 2294 2018
rect 2214 1998 2228 2004
rect 1428 1958 2228 1998
rect 1428 1952 1442 1958
rect 1362 1938 1442 1952
rect 2214 1952 2228 1958
rect 2280 1998 2294 2004
rect 2280 1958 2554 1998
rect 2280 1952 2294 1958
rect 2214 1938 2294 1952
rect -100 1664 2554 1678
rect -100 1612 20 1664
rect 260 1612 2554 1664
rect -100 1598 2554 1612
rect 710 1264 790 1278
rect 710 1258 724 1264
rect 684 1218 724 1258
rect 710 1212 724 1218
rect 776 1258 790 1264
rect 2214 1264 2294 1278
rect 2214 1258 2228 1264
rect 776 1218 2228 1258
rect 776 1212 790 1218
rect 710 1198 790 1212
rect 2214 1212 2228 1218
rect 2280 1258 2294 1264
rect 2280 1218 2554 1258
rect 2280 1212 2294 1218
rect 2214 1198 2294 1212
rect 354 964 434 978
rect 354 958 368 964
rect 328 918 368 958
rect 354 912 368 918
rect 420 958 434 964
rect 1066 964 1146 978
rect 1066 958 1080 964
rect 420 918 1080 958
rect 420 912 434 918
rect 354 898 434 912
rect 1066 912 1080 918
rect 1132 958 1146 964
rect 1814 964 1894 978
rect 1814 958 1828 964
rect 1132 918 1828 958
rect 1132 912 1146 918
rect 1066 898 1146 912
rect 1814 912 1828 918
rect 1880 958 1894 964
rect 1880 918 2554 958
rect 1880 912 1894 918
rect 1814 898 1894 912
rect 33 664 113 678
rect 33 658 47 664
rect 23 618 47 658
rect 33 612 47 618
rect 99 658 113 664
rect 2014 664 2094 678
rect 2014 658 2028 664
rect 99 618 2028 658
rect 99 612 113 618
rect 33 598 113 612
rect 2014 612 2028 618
rect 2080 658 2094 664
rect 2080 618 2554 658
rect 2080 612 2094 618
rect 2014 598 2094 612
rect 94 -134 174 -120
rect 94 -140 108 -134
rect 74 -180 108 -140
rect 94 -186 108 -180
rect 160 -140 174 -134
rect 1614 -134 1694 -120
rect 1614 -140 1628 -134
rect 160 -180 1628 -140
rect 160 -186 174 -180
rect 94 -200 174 -186
rect 1614 -186 1628 -180
rect 1680 -140 1694 -134
rect 1680 -180 2554 -140
rect 1680 -186 1694 -180
rect 1614 -200 1694 -186
rect 450 -434 530 -420
rect 450 -440 464 -434
rect 430 -480 464 -440
rect 450 -486 464 -480
rect 516 -440 530 -434
rect 1814 -434 1894 -420
rect 1814 -440 1828 -434
rect 516 -480 1828 -440
rect 516 -486 530 -480
rect 450 -500 530 -486
rect 1814 -486 1828 -480
rect 1880 -440 1894 -434
rect 1880 -480 2554 -440
rect 1880 -486 1894 -480
rect 1814 -500 1894 -486
rect 806 -734 886 -720
rect 806 -740 820 -734
rect 786 -780 820 -740
rect 806 -786 820 -780
rect 872 -740 886 -734
rect 2014 -734 2094 -720
rect 2014 -740 2028 -734
rect 872 -780 2028 -740
rect 872 -786 886 -780
rect 806 -800 886 -786
rect 2014 -786 2028 -780
rect 2080 -740 2094 -734
rect 2080 -780 2554 -740
rect 2080 -786 2094 -780
rect 2014 -800 2094 -786
rect 1162 -1034 1242 -1020
rect 1162 -1040 1176 -1034
rect 1142 -1080 1176 -1040
rect 1162 -1086 1176 -1080
rect 1228 -1040 1242 -1034
rect 2214 -1034 2294 -1020
rect 2214 -1040 2228 -1034
rect 1228 -1080 2228 -1040
rect 1228 -1086 1242 -1080
rect 1162 -1100 1242 -1086
rect 2214 -1086 2228 -1080
rect 2280 -1040 2294 -1034
rect 2280 -1080 2554 -1040
rect 2280 -1086 2294 -1080
rect 2214 -1100 2294 -1086
rect -100 -1374 2554 -1360
rect -100 -1426 20 -1374
rect 260 -1426 2554 -1374
rect -100 -1440 2554 -1426
use sky130_fd_pr__nfet_01v8_68AS9P  XMN19_1
timestamp 0
transform 1 0 1106 0 1 131
box -108 -157 108 157
use sky130_fd_pr__nfet_01v8_68AS9P  XMN19R_1
timestamp 0
transform 1 0 394 0 1 131
box -108 -157 108 157
use sky130_fd_pr__nfet_01v8_H9AJ9T  XMN20_1
timestamp 0
transform 1 0 750 0 1 231
box -108 -257 108 257
use sky130_fd_pr__nfet_01v8_9CZFHV  XMN23_1
timestamp 0
transform 1 0 73 0 1 131
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_2Y6384  XMP18_1
timestamp 0
transform 1 0 1256 0 1 3224
box -194 -248 194 214
use sky130_fd_pr__pfet_01v8_2Y6384  XMP18R_1
timestamp 0
transform 1 0 800 0 1 3224
box -194 -248 194 214
use sky130_fd_pr__pfet_01v8_JYHUW4  XMP21_1
timestamp 0
transform 1 0 394 0 1 3474
box -144 -498 144 464
use sky130_fd_pr__pfet_01v8_KCE4QQ  XMP22_1
timestamp 0
transform 1 0 73 0 1 3274
box -109 -298 109 264
<< labels >>
flabel metal2 2474 1598 2554 1678 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 2474 -1440 2554 -1360 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 2474 4965 2554 5005 0 FreeSans 320 0 0 0 in
port 3 nsew
flabel metal2 2474 4665 2554 4705 0 FreeSans 320 0 0 0 ref
port 4 nsew
flabel metal2 2474 4365 2554 4405 0 FreeSans 320 0 0 0 pb
port 5 nsew
flabel metal2 2474 -180 2554 -140 0 FreeSans 320 0 0 0 out
port 6 nsew
flabel metal2 2474 -480 2554 -440 0 FreeSans 320 0 0 0 r
flabel metal2 2474 -780 2554 -740 0 FreeSans 320 0 0 0 n2
flabel metal2 2474 -1080 2554 -1040 0 FreeSans 320 0 0 0 n1
<< properties >>
string hk_ports vdd 8.19 vss -7.0 in 24.924999999999997 ref 23.424999999999997 pb 21.924999999999997 out -0.8
string hk_xb 12.77
<< end >>
