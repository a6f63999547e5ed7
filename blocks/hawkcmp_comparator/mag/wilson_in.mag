magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1766 8586 3342 8952
rect 11216 8586 13816 8606
rect -1766 6208 14076 8586
rect -1866 3208 14076 6208
rect -1766 2862 14076 3208
rect -1620 2318 14076 2862
rect -1866 -1820 14076 2318
rect -1620 -2060 13036 -1820
<< dnwell >>
rect -426 4202 2002 7612
<< nwell >>
rect -506 7406 2082 7692
rect -506 4408 -220 7406
rect 1796 4408 2082 7406
rect -506 4122 2082 4408
<< pwell >>
rect -220 4408 1796 7406
<< nmos >>
rect 58 5068 88 7068
rect 344 5068 374 7068
rect 630 5068 660 7068
rect 916 5068 946 7068
rect 1202 5068 1232 7068
rect 1488 5068 1518 7068
<< ndiff >>
rect 0 7056 58 7068
rect 0 5080 12 7056
rect 46 5080 58 7056
rect 0 5068 58 5080
rect 88 7056 146 7068
rect 88 5080 100 7056
rect 134 5080 146 7056
rect 88 5068 146 5080
rect 286 7056 344 7068
rect 286 5080 298 7056
rect 332 5080 344 7056
rect 286 5068 344 5080
rect 374 7056 432 7068
rect 374 5080 386 7056
rect 420 5080 432 7056
rect 374 5068 432 5080
rect 572 7056 630 7068
rect 572 5080 584 7056
rect 618 5080 630 7056
rect 572 5068 630 5080
rect 660 7056 718 7068
rect 660 5080 672 7056
rect 706 5080 718 7056
rect 660 5068 718 5080
rect 858 7056 916 7068
rect 858 5080 870 7056
rect 904 5080 916 7056
rect 858 5068 916 5080
rect 946 7056 1004 7068
rect 946 5080 958 7056
rect 992 5080 1004 7056
rect 946 5068 1004 5080
rect 1144 7056 1202 7068
rect 1144 5080 1156 7056
rect 1190 5080 1202 7056
rect 1144 5068 1202 5080
rect 1232 7056 1290 7068
rect 1232 5080 1244 7056
rect 1278 5080 1290 7056
rect 1232 5068 1290 5080
rect 1430 7056 1488 7068
rect 1430 5080 1442 7056
rect 1476 5080 1488 7056
rect 1430 5068 1488 5080
rect 1518 7056 1576 7068
rect 1518 5080 1530 7056
rect 1564 5080 1576 7056
rect 1518 5068 1576 5080
<< ndiffc >>
rect 12 5080 46 7056
rect 100 5080 134 7056
rect 298 5080 332 7056
rect 386 5080 420 7056
rect 584 5080 618 7056
rect 672 5080 706 7056
rect 870 5080 904 7056
rect 958 5080 992 7056
rect 1156 5080 1190 7056
rect 1244 5080 1278 7056
rect 1442 5080 1476 7056
rect 1530 5080 1564 7056
<< psubdiff >>
rect -60 4525 1636 4568
rect -60 4491 -20 4525
rect 1596 4491 1636 4525
rect -60 4448 1636 4491
rect -360 4036 11776 4076
rect -360 4033 -317 4036
rect -283 4033 11699 4036
rect 11733 4033 11776 4036
rect -360 3999 -320 4033
rect 11736 3999 11776 4033
rect -360 -723 -317 3999
rect -283 3956 11699 3999
rect -283 -680 -240 3956
rect 11656 -680 11699 3956
rect -283 -723 11699 -680
rect 11733 -723 11776 3999
rect -360 -757 -320 -723
rect 11736 -757 11776 -723
rect -360 -760 -317 -757
rect -283 -760 11699 -757
rect 11733 -760 11776 -757
rect -360 -800 11776 -760
<< nsubdiff >>
rect -423 7566 1999 7609
rect -423 7532 -263 7566
rect 1839 7532 1999 7566
rect -423 7489 1999 7532
rect -423 7449 -303 7489
rect -423 4365 -380 7449
rect -346 4365 -303 7449
rect 1879 7449 1999 7489
rect -423 4325 -303 4365
rect 1879 4365 1922 7449
rect 1956 4365 1999 7449
rect 1879 4325 1999 4365
rect -423 4282 1999 4325
rect -423 4248 -263 4282
rect 1839 4248 1999 4282
rect -423 4205 1999 4248
<< psubdiffcont >>
rect -20 4491 1596 4525
rect -317 4033 -283 4036
rect 11699 4033 11733 4036
rect -320 3999 11736 4033
rect -317 -723 -283 3999
rect 11699 -723 11733 3999
rect -320 -757 11736 -723
rect -317 -760 -283 -757
rect 11699 -760 11733 -757
<< nsubdiffcont >>
rect -263 7532 1839 7566
rect -380 4365 -346 7449
rect 1922 4365 1956 7449
rect -263 4248 1839 4282
<< poly >>
rect 40 7140 106 7156
rect 40 7106 56 7140
rect 90 7106 106 7140
rect 40 7090 106 7106
rect 326 7140 392 7156
rect 326 7106 342 7140
rect 376 7106 392 7140
rect 326 7090 392 7106
rect 612 7140 678 7156
rect 612 7106 628 7140
rect 662 7106 678 7140
rect 612 7090 678 7106
rect 898 7140 964 7156
rect 898 7106 914 7140
rect 948 7106 964 7140
rect 898 7090 964 7106
rect 1184 7140 1250 7156
rect 1184 7106 1200 7140
rect 1234 7106 1250 7140
rect 1184 7090 1250 7106
rect 1470 7140 1536 7156
rect 1470 7106 1486 7140
rect 1520 7106 1536 7140
rect 1470 7090 1536 7106
rect 58 7068 88 7090
rect 344 7068 374 7090
rect 630 7068 660 7090
rect 916 7068 946 7090
rect 1202 7068 1232 7090
rect 1488 7068 1518 7090
rect 58 5042 88 5068
rect 344 5042 374 5068
rect 630 5042 660 5068
rect 916 5042 946 5068
rect 1202 5042 1232 5068
rect 1488 5042 1518 5068
<< polycont >>
rect 56 7106 90 7140
rect 342 7106 376 7140
rect 628 7106 662 7140
rect 914 7106 948 7140
rect 1200 7106 1234 7140
rect 1486 7106 1520 7140
<< locali >>
rect -397 7566 1973 7583
rect -397 7532 -263 7566
rect 1839 7532 1973 7566
rect -397 7515 1973 7532
rect -397 7449 -329 7515
rect -397 4365 -380 7449
rect -346 4365 -329 7449
rect 1905 7449 1973 7515
rect 40 7106 56 7140
rect 90 7106 106 7140
rect 326 7106 342 7140
rect 376 7106 392 7140
rect 612 7106 628 7140
rect 662 7106 678 7140
rect 898 7106 914 7140
rect 948 7106 964 7140
rect 1184 7106 1200 7140
rect 1234 7106 1250 7140
rect 1470 7106 1486 7140
rect 1520 7106 1536 7140
rect 12 7056 46 7072
rect 12 5064 46 5080
rect 100 7056 134 7072
rect 100 5064 134 5080
rect 298 7056 332 7072
rect 298 5064 332 5080
rect 386 7056 420 7072
rect 386 5064 420 5080
rect 584 7056 618 7072
rect 584 5064 618 5080
rect 672 7056 706 7072
rect 672 5064 706 5080
rect 870 7056 904 7072
rect 870 5064 904 5080
rect 958 7056 992 7072
rect 958 5064 992 5080
rect 1156 7056 1190 7072
rect 1156 5064 1190 5080
rect 1244 7056 1278 7072
rect 1244 5064 1278 5080
rect 1442 7056 1476 7072
rect 1442 5064 1476 5080
rect 1530 7056 1564 7072
rect 1530 5064 1564 5080
rect -40 4525 1616 4542
rect -40 4491 -20 4525
rect 1596 4491 1616 4525
rect -40 4474 1616 4491
rect -397 4299 -329 4365
rect 1905 4365 1922 7449
rect 1956 4365 1973 7449
rect 1905 4299 1973 4365
rect -397 4282 1973 4299
rect -397 4248 -263 4282
rect 1839 4248 1973 4282
rect -397 4231 1973 4248
rect -334 4050 -266 4056
rect 11682 4050 11750 4056
rect -340 4036 11756 4050
rect -340 4033 -317 4036
rect -283 4033 11699 4036
rect 11733 4033 11756 4036
rect -340 3999 -320 4033
rect 11736 3999 11756 4033
rect -340 3982 -317 3999
rect -334 -706 -317 3982
rect -340 -723 -317 -706
rect -283 3982 11699 3999
rect -283 -706 -266 3982
rect 11682 -706 11699 3982
rect -283 -723 11699 -706
rect 11733 3982 11756 3999
rect 11733 -706 11750 3982
rect 11733 -723 11756 -706
rect -340 -757 -320 -723
rect 11736 -757 11756 -723
rect -340 -760 -317 -757
rect -283 -760 11699 -757
rect 11733 -760 11756 -757
rect -340 -774 11756 -760
rect -334 -780 -266 -774
rect 11682 -780 11750 -774
<< viali >>
rect -263 7532 1839 7566
rect -380 4365 -346 7449
rect 56 7106 90 7140
rect 342 7106 376 7140
rect 628 7106 662 7140
rect 914 7106 948 7140
rect 1200 7106 1234 7140
rect 1486 7106 1520 7140
rect 12 5080 46 7056
rect 100 5080 134 7056
rect 298 5080 332 7056
rect 386 5080 420 7056
rect 584 5080 618 7056
rect 672 5080 706 7056
rect 870 5080 904 7056
rect 958 5080 992 7056
rect 1156 5080 1190 7056
rect 1244 5080 1278 7056
rect 1442 5080 1476 7056
rect 1530 5080 1564 7056
rect -20 4491 1596 4525
rect 1922 4365 1956 7449
rect -263 4248 1839 4282
rect -317 4033 -283 4036
rect 11699 4033 11733 4036
rect -320 3999 11736 4033
rect -317 -723 -283 3999
rect 11699 -723 11733 3999
rect -320 -757 11736 -723
rect -317 -760 -283 -757
rect 11699 -760 11733 -757
<< metal1 >>
rect -403 7566 1979 7589
rect -403 7532 -263 7566
rect 1839 7532 1979 7566
rect -403 7509 1979 7532
rect -403 7449 -323 7509
rect -403 4365 -380 7449
rect -346 4365 -323 7449
rect 1899 7449 1979 7509
rect 33 7332 113 7346
rect 33 7280 47 7332
rect 99 7280 113 7332
rect 33 7266 113 7280
rect 319 7332 399 7346
rect 319 7280 333 7332
rect 385 7280 399 7332
rect 319 7266 399 7280
rect 605 7332 685 7346
rect 605 7280 619 7332
rect 671 7280 685 7332
rect 605 7266 685 7280
rect 891 7332 971 7346
rect 891 7280 905 7332
rect 957 7280 971 7332
rect 891 7266 971 7280
rect 1177 7332 1257 7346
rect 1177 7280 1191 7332
rect 1243 7280 1257 7332
rect 1177 7266 1257 7280
rect 1463 7332 1543 7346
rect 1463 7280 1477 7332
rect 1529 7280 1543 7332
rect 1463 7266 1543 7280
rect 43 7140 103 7266
rect 43 7136 56 7140
rect 44 7106 56 7136
rect 90 7136 103 7140
rect 329 7140 389 7266
rect 329 7136 342 7140
rect 90 7106 102 7136
rect 44 7100 102 7106
rect 330 7106 342 7136
rect 376 7136 389 7140
rect 615 7140 675 7266
rect 615 7136 628 7140
rect 376 7106 388 7136
rect 330 7100 388 7106
rect 616 7106 628 7136
rect 662 7136 675 7140
rect 901 7140 961 7266
rect 901 7136 914 7140
rect 662 7106 674 7136
rect 616 7100 674 7106
rect 902 7106 914 7136
rect 948 7136 961 7140
rect 1187 7140 1247 7266
rect 1187 7136 1200 7140
rect 948 7106 960 7136
rect 902 7100 960 7106
rect 1188 7106 1200 7136
rect 1234 7136 1247 7140
rect 1473 7140 1533 7266
rect 1473 7136 1486 7140
rect 1234 7106 1246 7136
rect 1188 7100 1246 7106
rect 1474 7106 1486 7136
rect 1520 7136 1533 7140
rect 1520 7106 1532 7136
rect 1474 7100 1532 7106
rect 6 7056 52 7068
rect 6 5080 12 7056
rect 46 5080 52 7056
rect 6 4548 52 5080
rect 94 7056 140 7068
rect 94 5080 100 7056
rect 134 5080 140 7056
rect 94 4768 140 5080
rect 292 7056 338 7068
rect 292 5080 298 7056
rect 332 5080 338 7056
rect 94 4754 174 4768
rect 94 4702 108 4754
rect 160 4702 174 4754
rect 94 4688 174 4702
rect 292 4548 338 5080
rect 380 7056 426 7068
rect 380 5080 386 7056
rect 420 5080 426 7056
rect 380 4768 426 5080
rect 578 7056 624 7068
rect 578 5080 584 7056
rect 618 5080 624 7056
rect 380 4754 460 4768
rect 380 4702 394 4754
rect 446 4702 460 4754
rect 380 4688 460 4702
rect 578 4548 624 5080
rect 666 7056 712 7068
rect 666 5080 672 7056
rect 706 5080 712 7056
rect 666 4768 712 5080
rect 864 7056 910 7068
rect 864 5080 870 7056
rect 904 5080 910 7056
rect 666 4754 746 4768
rect 666 4702 680 4754
rect 732 4702 746 4754
rect 666 4688 746 4702
rect 864 4548 910 5080
rect 952 7056 998 7068
rect 952 5080 958 7056
rect 992 5080 998 7056
rect 952 4768 998 5080
rect 1150 7056 1196 7068
rect 1150 5080 1156 7056
rect 1190 5080 1196 7056
rect 952 4754 1032 4768
rect 952 4702 966 4754
rect 1018 4702 1032 4754
rect 952 4688 1032 4702
rect 1150 4548 1196 5080
rect 1238 7056 1284 7068
rect 1238 5080 1244 7056
rect 1278 5080 1284 7056
rect 1238 4768 1284 5080
rect 1436 7056 1482 7068
rect 1436 5080 1442 7056
rect 1476 5080 1482 7056
rect 1238 4754 1318 4768
rect 1238 4702 1252 4754
rect 1304 4702 1318 4754
rect 1238 4688 1318 4702
rect 1436 4548 1482 5080
rect 1524 7056 1570 7068
rect 1524 5080 1530 7056
rect 1564 5080 1570 7056
rect 1524 4768 1570 5080
rect 1524 4754 1604 4768
rect 1524 4702 1538 4754
rect 1590 4702 1604 4754
rect 1524 4688 1604 4702
rect 1899 4754 1922 7449
rect 1956 4754 1979 7449
rect 12476 7332 12556 7346
rect 12476 7280 12490 7332
rect 12542 7280 12556 7332
rect 1899 4702 1913 4754
rect 1965 4702 1979 4754
rect -40 4534 1616 4548
rect -40 4525 20 4534
rect 260 4525 1616 4534
rect -40 4491 -20 4525
rect 1596 4491 1616 4525
rect -40 4482 20 4491
rect 260 4482 1616 4491
rect -40 4468 1616 4482
rect -403 4305 -323 4365
rect 1899 4365 1922 4702
rect 1956 4365 1979 4702
rect 1899 4305 1979 4365
rect -403 4282 1979 4305
rect -403 4248 -263 4282
rect 1839 4248 1979 4282
rect -403 4225 1979 4248
rect 12076 4934 12156 4948
rect 12076 4882 12090 4934
rect 12142 4882 12156 4934
rect 12076 4534 12156 4882
rect 12076 4482 12090 4534
rect 12142 4482 12156 4534
rect -340 4036 11756 4056
rect -340 4033 -317 4036
rect -283 4033 11699 4036
rect 11733 4033 11756 4036
rect -340 3999 -320 4033
rect 11736 3999 11756 4033
rect -340 1044 -317 3999
rect -283 3976 11699 3999
rect -283 1044 -260 3976
rect 33 3822 113 3836
rect 33 3770 47 3822
rect 99 3770 113 3822
rect 33 3756 113 3770
rect 43 3626 103 3756
rect 6 1258 52 1558
rect 94 1438 140 1558
rect 94 1424 174 1438
rect 94 1372 108 1424
rect 160 1372 174 1424
rect 94 1358 174 1372
rect -28 1244 52 1258
rect -28 1192 -14 1244
rect 38 1192 52 1244
rect -28 1178 52 1192
rect -340 992 -326 1044
rect -274 992 -260 1044
rect 418 1044 498 1058
rect 418 1018 432 1044
rect -340 -494 -317 992
rect -283 -494 -260 992
rect 62 992 432 1018
rect 484 1018 498 1044
rect 10978 1044 11058 1058
rect 10978 1018 10992 1044
rect 484 992 854 1018
rect 62 668 854 992
rect 10622 992 10992 1018
rect 11044 1018 11058 1044
rect 11044 992 11414 1018
rect 1474 864 1554 878
rect 1474 838 1488 864
rect 1118 812 1488 838
rect 1540 838 1554 864
rect 2530 864 2610 878
rect 2530 838 2544 864
rect 1540 812 1910 838
rect 1118 668 1910 812
rect 2174 812 2544 838
rect 2596 838 2610 864
rect 3586 864 3666 878
rect 3586 838 3600 864
rect 2596 812 2966 838
rect 2174 668 2966 812
rect 3230 812 3600 838
rect 3652 838 3666 864
rect 4642 864 4722 878
rect 4642 838 4656 864
rect 3652 812 4022 838
rect 3230 668 4022 812
rect 4286 812 4656 838
rect 4708 838 4722 864
rect 5698 864 5778 878
rect 5698 838 5712 864
rect 4708 812 5078 838
rect 4286 668 5078 812
rect 5342 812 5712 838
rect 5764 838 5778 864
rect 6754 864 6834 878
rect 6754 838 6768 864
rect 5764 812 6134 838
rect 5342 668 6134 812
rect 6398 812 6768 838
rect 6820 838 6834 864
rect 7810 864 7890 878
rect 7810 838 7824 864
rect 6820 812 7190 838
rect 6398 668 7190 812
rect 7454 812 7824 838
rect 7876 838 7890 864
rect 8866 864 8946 878
rect 8866 838 8880 864
rect 7876 812 8246 838
rect 7454 668 8246 812
rect 8510 812 8880 838
rect 8932 838 8946 864
rect 9922 864 10002 878
rect 9922 838 9936 864
rect 8932 812 9302 838
rect 8510 668 9302 812
rect 9566 812 9936 838
rect 9988 838 10002 864
rect 9988 812 10358 838
rect 9566 668 10358 812
rect 10622 668 11414 992
rect 6 -480 52 0
rect -340 -546 -326 -494
rect -274 -546 -260 -494
rect -340 -723 -317 -546
rect -283 -700 -260 -546
rect -28 -494 52 -480
rect -28 -546 -14 -494
rect 38 -546 52 -494
rect -28 -560 52 -546
rect 864 -480 910 0
rect 1062 -480 1108 0
rect 1920 -120 1966 0
rect 1920 -134 2000 -120
rect 1920 -186 1934 -134
rect 1986 -186 2000 -134
rect 1920 -200 2000 -186
rect 2118 -480 2164 0
rect 2976 -120 3022 0
rect 2976 -134 3056 -120
rect 2976 -186 2990 -134
rect 3042 -186 3056 -134
rect 2976 -200 3056 -186
rect 3174 -480 3220 0
rect 4032 -120 4078 0
rect 4032 -134 4112 -120
rect 4032 -186 4046 -134
rect 4098 -186 4112 -134
rect 4032 -200 4112 -186
rect 4230 -480 4276 0
rect 5088 -120 5134 0
rect 5088 -134 5168 -120
rect 5088 -186 5102 -134
rect 5154 -186 5168 -134
rect 5088 -200 5168 -186
rect 5286 -480 5332 0
rect 6144 -300 6190 0
rect 6144 -314 6224 -300
rect 6144 -366 6158 -314
rect 6210 -366 6224 -314
rect 6144 -380 6224 -366
rect 6342 -480 6388 0
rect 7200 -120 7246 0
rect 7200 -134 7280 -120
rect 7200 -186 7214 -134
rect 7266 -186 7280 -134
rect 7200 -200 7280 -186
rect 7398 -480 7444 0
rect 8256 -120 8302 0
rect 8256 -134 8336 -120
rect 8256 -186 8270 -134
rect 8322 -186 8336 -134
rect 8256 -200 8336 -186
rect 8454 -480 8500 0
rect 9312 -120 9358 0
rect 9312 -134 9392 -120
rect 9312 -186 9326 -134
rect 9378 -186 9392 -134
rect 9312 -200 9392 -186
rect 9510 -480 9556 0
rect 10368 -120 10414 0
rect 10368 -134 10448 -120
rect 10368 -186 10382 -134
rect 10434 -186 10448 -134
rect 10368 -200 10448 -186
rect 10566 -480 10612 0
rect 864 -494 944 -480
rect 864 -546 878 -494
rect 930 -546 944 -494
rect 864 -560 944 -546
rect 1028 -494 1108 -480
rect 1028 -546 1042 -494
rect 1094 -546 1108 -494
rect 1028 -560 1108 -546
rect 2084 -494 2164 -480
rect 2084 -546 2098 -494
rect 2150 -546 2164 -494
rect 2084 -560 2164 -546
rect 3140 -494 3220 -480
rect 3140 -546 3154 -494
rect 3206 -546 3220 -494
rect 3140 -560 3220 -546
rect 4196 -494 4276 -480
rect 4196 -546 4210 -494
rect 4262 -546 4276 -494
rect 4196 -560 4276 -546
rect 5252 -494 5332 -480
rect 5252 -546 5266 -494
rect 5318 -546 5332 -494
rect 5252 -560 5332 -546
rect 6308 -494 6388 -480
rect 6308 -546 6322 -494
rect 6374 -546 6388 -494
rect 6308 -560 6388 -546
rect 7364 -494 7444 -480
rect 7364 -546 7378 -494
rect 7430 -546 7444 -494
rect 7364 -560 7444 -546
rect 8420 -494 8500 -480
rect 8420 -546 8434 -494
rect 8486 -546 8500 -494
rect 8420 -560 8500 -546
rect 9476 -494 9556 -480
rect 9476 -546 9490 -494
rect 9542 -546 9556 -494
rect 9476 -560 9556 -546
rect 10532 -494 10612 -480
rect 10532 -546 10546 -494
rect 10598 -546 10612 -494
rect 10532 -560 10612 -546
rect 11424 -480 11470 0
rect 11424 -494 11504 -480
rect 11424 -546 11438 -494
rect 11490 -546 11504 -494
rect 11424 -560 11504 -546
rect 11676 -700 11699 3976
rect -283 -723 11699 -700
rect 11733 -723 11756 3999
rect 11876 1244 11956 1258
rect 11876 1192 11890 1244
rect 11942 1192 11956 1244
rect 11876 -134 11956 1192
rect 11876 -186 11890 -134
rect 11942 -186 11956 -134
rect 11876 -200 11956 -186
rect 12076 864 12156 4482
rect 12476 3822 12556 7280
rect 12476 3770 12490 3822
rect 12542 3770 12556 3822
rect 12476 1424 12556 3770
rect 12476 1372 12490 1424
rect 12542 1372 12556 1424
rect 12476 1358 12556 1372
rect 12076 812 12090 864
rect 12142 812 12156 864
rect 12076 -314 12156 812
rect 12076 -366 12090 -314
rect 12142 -366 12156 -314
rect 12076 -380 12156 -366
rect 12276 1044 12356 1058
rect 12276 992 12290 1044
rect 12342 992 12356 1044
rect 12276 -494 12356 992
rect 12276 -546 12290 -494
rect 12342 -546 12356 -494
rect 12276 -560 12356 -546
rect -340 -757 -320 -723
rect 11736 -757 11756 -723
rect -340 -760 -317 -757
rect -283 -760 11699 -757
rect 11733 -760 11756 -757
rect -340 -780 11756 -760
<< via1 >>
rect 47 7280 99 7332
rect 333 7280 385 7332
rect 619 7280 671 7332
rect 905 7280 957 7332
rect 1191 7280 1243 7332
rect 1477 7280 1529 7332
rect 108 4702 160 4754
rect 394 4702 446 4754
rect 680 4702 732 4754
rect 966 4702 1018 4754
rect 1252 4702 1304 4754
rect 1538 4702 1590 4754
rect 12490 7280 12542 7332
rect 1913 4702 1922 4754
rect 1922 4702 1956 4754
rect 1956 4702 1965 4754
rect 20 4525 260 4534
rect 20 4491 260 4525
rect 20 4482 260 4491
rect 12090 4882 12142 4934
rect 12090 4482 12142 4534
rect 47 3770 99 3822
rect 108 1372 160 1424
rect -14 1192 38 1244
rect -326 992 -317 1044
rect -317 992 -283 1044
rect -283 992 -274 1044
rect 432 992 484 1044
rect 10992 992 11044 1044
rect 1488 812 1540 864
rect 2544 812 2596 864
rect 3600 812 3652 864
rect 4656 812 4708 864
rect 5712 812 5764 864
rect 6768 812 6820 864
rect 7824 812 7876 864
rect 8880 812 8932 864
rect 9936 812 9988 864
rect -326 -546 -317 -494
rect -317 -546 -283 -494
rect -283 -546 -274 -494
rect -14 -546 38 -494
rect 1934 -186 1986 -134
rect 2990 -186 3042 -134
rect 4046 -186 4098 -134
rect 5102 -186 5154 -134
rect 6158 -366 6210 -314
rect 7214 -186 7266 -134
rect 8270 -186 8322 -134
rect 9326 -186 9378 -134
rect 10382 -186 10434 -134
rect 878 -546 930 -494
rect 1042 -546 1094 -494
rect 2098 -546 2150 -494
rect 3154 -546 3206 -494
rect 4210 -546 4262 -494
rect 5266 -546 5318 -494
rect 6322 -546 6374 -494
rect 7378 -546 7430 -494
rect 8434 -546 8486 -494
rect 9490 -546 9542 -494
rect 10546 -546 10598 -494
rect 11438 -546 11490 -494
rect 11890 1192 11942 1244
rect 11890 -186 11942 -134
rect 12490 3770 12542 3822
rect 12490 1372 12542 1424
rect 12090 812 12142 864
rect 12090 -366 12142 -314
rect 12290 992 12342 1044
rect 12290 -546 12342 -494
<< metal2 >>
rect 33 7332 113 7346
rect 33 7326 47 7332
rect 23 7286 47 7326
rect 33 7280 47 7286
rect 99 7326 113 7332
rect 319 7332 399 7346
rect 319 7326 333 7332
rect 99 7286 333 7326
rect 99 7280 113 7286
rect 33 7266 113 7280
rect 319 7280 333 7286
rect 385 7326 399 7332
rect 605 7332 685 7346
rect 605 7326 619 7332
rect 385 7286 619 7326
rect 385 7280 399 7286
rect 319 7266 399 7280
rect 605 7280 619 7286
rect 671 7326 685 7332
rect 891 7332 971 7346
rect 891 7326 905 7332
rect 671 7286 905 7326
rect 671 7280 685 7286
rect 605 7266 685 7280
rect 891 7280 905 7286
rect 957 7326 971 7332
rect 1177 7332 1257 7346
rect 1177 7326 1191 7332
rect 957 7286 1191 7326
rect 957 7280 971 7286
rect 891 7266 971 7280
rect 1177 7280 1191 7286
rect 1243 7326 1257 7332
rect 1463 7332 1543 7346
rect 1463 7326 1477 7332
rect 1243 7286 1477 7326
rect 1243 7280 1257 7286
rect 1177 7266 1257 7280
rect 1463 7280 1477 7286
rect 1529 7326 1543 7332
rect 12476 7332 12556 7346
rect 12476 7326 12490 7332
rect 1529 7286 12490 7326
rect 1529 7280 1543 7286
rect 1463 7266 1543 7280
rect 12476 7280 12490 7286
rect 12542 7326 12556 7332
rect 12542 7286 12816 7326
rect 12542 7280 12556 7286
rect 12476 7266 12556 7280
rect -606 4934 12816 4948
rect -606 4882 12090 4934
rect 12142 4882 12816 4934
rect -606 4868 12816 4882
rect -606 4754 12816 4768
rect -606 4702 108 4754
rect 160 4702 394 4754
rect 446 4702 680 4754
rect 732 4702 966 4754
rect 1018 4702 1252 4754
rect 1304 4702 1538 4754
rect 1590 4702 1913 4754
rect 1965 4702 12816 4754
rect -606 4688 12816 4702
rect -606 4534 12816 4548
rect -606 4482 20 4534
rect 260 4482 12090 4534
rect 12142 4482 12816 4534
rect -606 4468 12816 4482
rect 33 3822 113 3836
rect 33 3816 47 3822
rect 23 3776 47 3816
rect 33 3770 47 3776
rect 99 3816 113 3822
rect 12476 3822 12556 3836
rect 12476 3816 12490 3822
rect 99 3776 12490 3816
rect 99 3770 113 3776
rect 33 3756 113 3770
rect 12476 3770 12490 3776
rect 12542 3816 12556 3822
rect 12542 3776 12816 3816
rect 12542 3770 12556 3776
rect 12476 3756 12556 3770
rect 94 1424 174 1438
rect 94 1418 108 1424
rect 74 1378 108 1418
rect 94 1372 108 1378
rect 160 1418 174 1424
rect 12476 1424 12556 1438
rect 12476 1418 12490 1424
rect 160 1378 12490 1418
rect 160 1372 174 1378
rect 94 1358 174 1372
rect 12476 1372 12490 1378
rect 12542 1418 12556 1424
rect 12542 1378 12816 1418
rect 12542 1372 12556 1378
rect 12476 1358 12556 1372
rect -28 1244 52 1258
rect -28 1192 -14 1244
rect 38 1238 52 1244
rect 11876 1244 11956 1258
rect 11876 1238 11890 1244
rect 38 1198 11890 1238
rect 38 1192 52 1198
rect -28 1178 52 1192
rect 11876 1192 11890 1198
rect 11942 1238 11956 1244
rect 11942 1198 12816 1238
rect 11942 1192 11956 1198
rect 11876 1178 11956 1192
rect -606 1044 12816 1058
rect -606 992 -326 1044
rect -274 992 432 1044
rect 484 992 10992 1044
rect 11044 992 12290 1044
rect 12342 992 12816 1044
rect -606 978 12816 992
rect 1474 864 1554 878
rect 1474 858 1488 864
rect 1098 818 1488 858
rect 1474 812 1488 818
rect 1540 858 1554 864
rect 2530 864 2610 878
rect 2530 858 2544 864
rect 1540 818 2544 858
rect 1540 812 1554 818
rect 1474 798 1554 812
rect 2530 812 2544 818
rect 2596 858 2610 864
rect 3586 864 3666 878
rect 3586 858 3600 864
rect 2596 818 3600 858
rect 2596 812 2610 818
rect 2530 798 2610 812
rect 3586 812 3600 818
rect 3652 858 3666 864
rect 4642 864 4722 878
rect 4642 858 4656 864
rect 3652 818 4656 858
rect 3652 812 3666 818
rect 3586 798 3666 812
rect 4642 812 4656 818
rect 4708 858 4722 864
rect 5698 864 5778 878
rect 5698 858 5712 864
rect 4708 818 5712 858
rect 4708 812 4722 818
rect 4642 798 4722 812
rect 5698 812 5712 818
rect 5764 858 5778 864
rect 6754 864 6834 878
rect 6754 858 6768 864
rect 5764 818 6768 858
rect 5764 812 5778 818
rect 5698 798 5778 812
rect 6754 812 6768 818
rect 6820 858 6834 864
rect 7810 864 7890 878
rect 7810 858 7824 864
rect 6820 818 7824 858
rect 6820 812 6834 818
rect 6754 798 6834 812
rect 7810 812 7824 818
rect 7876 858 7890 864
rect 8866 864 8946 878
rect 8866 858 8880 864
rect 7876 818 8880 858
rect 7876 812 7890 818
rect 7810 798 7890 812
rect 8866 812 8880 818
rect 8932 858 8946 864
rect 9922 864 10002 878
rect 9922 858 9936 864
rect 8932 818 9936 858
rect 8932 812 8946 818
rect 8866 798 8946 812
rect 9922 812 9936 818
rect 9988 858 10002 864
rect 12076 864 12156 878
rect 12076 858 12090 864
rect 9988 818 12090 858
rect 9988 812 10002 818
rect 9922 798 10002 812
rect 12076 812 12090 818
rect 12142 858 12156 864
rect 12142 818 12816 858
rect 12142 812 12156 818
rect 12076 798 12156 812
rect 1920 -134 2000 -120
rect 1920 -140 1934 -134
rect 1900 -180 1934 -140
rect 1920 -186 1934 -180
rect 1986 -140 2000 -134
rect 2976 -134 3056 -120
rect 2976 -140 2990 -134
rect 1986 -180 2990 -140
rect 1986 -186 2000 -180
rect 1920 -200 2000 -186
rect 2976 -186 2990 -180
rect 3042 -140 3056 -134
rect 4032 -134 4112 -120
rect 4032 -140 4046 -134
rect 3042 -180 4046 -140
rect 3042 -186 3056 -180
rect 2976 -200 3056 -186
rect 4032 -186 4046 -180
rect 4098 -140 4112 -134
rect 5088 -134 5168 -120
rect 5088 -140 5102 -134
rect 4098 -180 5102 -140
rect 4098 -186 4112 -180
rect 4032 -200 4112 -186
rect 5088 -186 5102 -180
rect 5154 -140 5168 -134
rect 7200 -134 7280 -120
rect 7200 -140 7214 -134
rect 5154 -180 7214 -140
rect 5154 -186 5168 -180
rect 5088 -200 5168 -186
rect 7200 -186 7214 -180
rect 7266 -140 7280 -134
rect 8256 -134 8336 -120
rect 8256 -140 8270 -134
rect 7266 -180 8270 -140
rect 7266 -186 7280 -180
rect 7200 -200 7280 -186
rect 8256 -186 8270 -180
rect 8322 -140 8336 -134
rect 9312 -134 9392 -120
rect 9312 -140 9326 -134
rect 8322 -180 9326 -140
rect 8322 -186 8336 -180
rect 8256 -200 8336 -186
rect 9312 -186 9326 -180
rect 9378 -140 9392 -134
rect 10368 -134 10448 -120
rect 10368 -140 10382 -134
rect 9378 -180 10382 -140
rect 9378 -186 9392 -180
rect 9312 -200 9392 -186
rect 10368 -186 10382 -180
rect 10434 -140 10448 -134
rect 11876 -134 11956 -120
rect 11876 -140 11890 -134
rect 10434 -180 11890 -140
rect 10434 -186 10448 -180
rect 10368 -200 10448 -186
rect 11876 -186 11890 -180
rect 11942 -140 11956 -134
rect 11942 -180 12816 -140
rect 11942 -186 11956 -180
rect 11876 -200 11956 -186
rect 6144 -314 6224 -300
rect 6144 -320 6158 -314
rect 6124 -360 6158 -320
rect 6144 -366 6158 -360
rect 6210 -320 6224 -314
rect 12076 -314 12156 -300
rect 12076 -320 12090 -314
rect 6210 -360 12090 -320
rect 6210 -366 6224 -360
rect 6144 -380 6224 -366
rect 12076 -366 12090 -360
rect 12142 -320 12156 -314
rect 12142 -360 12816 -320
rect 12142 -366 12156 -360
rect 12076 -380 12156 -366
rect -606 -494 12816 -480
rect -606 -546 -326 -494
rect -274 -546 -14 -494
rect 38 -546 878 -494
rect 930 -546 1042 -494
rect 1094 -546 2098 -494
rect 2150 -546 3154 -494
rect 3206 -546 4210 -494
rect 4262 -546 5266 -494
rect 5318 -546 6322 -494
rect 6374 -546 7378 -494
rect 7430 -546 8434 -494
rect 8486 -546 9490 -494
rect 9542 -546 10546 -494
rect 10598 -546 11438 -494
rect 11490 -546 12290 -494
rect 12342 -546 12816 -494
rect -606 -560 12816 -546
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A1
timestamp 0
transform 1 0 1514 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A2
timestamp 0
transform 1 0 2570 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A3
timestamp 0
transform 1 0 3626 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A4
timestamp 0
transform 1 0 4682 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A5
timestamp 0
transform 1 0 6794 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A6
timestamp 0
transform 1 0 7850 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A7
timestamp 0
transform 1 0 8906 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A8
timestamp 0
transform 1 0 9962 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1B1
timestamp 0
transform 1 0 5738 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1D1
timestamp 0
transform 1 0 458 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1D2
timestamp 0
transform 1 0 11018 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_NENUYR  XM4_1
timestamp 0
transform 1 0 73 0 1 2589
box -73 -1057 73 1057
<< labels >>
flabel metal2 12736 4688 12816 4768 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 12736 -560 12816 -480 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 12736 1378 12816 1418 0 FreeSans 320 0 0 0 in
port 3 nsew
flabel metal2 12736 -360 12816 -320 0 FreeSans 320 0 0 0 y
port 4 nsew
flabel metal2 12736 -180 12816 -140 0 FreeSans 320 0 0 0 a
<< properties >>
string hk_island -2.53 20.610000000000007 10.409999999999997 38.46000000000001 9.694999999999997
string hk_order_m12 DAAAABAAAAD
string hk_ports vdd 23.640000000000004 vss -2.6 in 6.990000000000001 y -1.7
string hk_ring -1.5 -3.7 58.580000000000005 20.080000000000002
string hk_xb 64.08000000000001
<< end >>
