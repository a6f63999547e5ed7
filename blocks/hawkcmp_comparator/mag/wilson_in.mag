magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1766 7086 3342 7452
rect 11216 7086 13816 7106
rect -1766 4708 14076 7086
rect -1866 -1820 14076 4708
rect -1620 -2060 13036 -1820
<< dnwell >>
rect -426 2702 2002 6112
<< nwell >>
rect -506 5906 2082 6192
rect -506 2908 -220 5906
rect 1796 2908 2082 5906
rect -506 2622 2082 2908
<< pwell >>
rect -220 2908 1796 5906
<< nmos >>
rect 58 3568 88 5568
rect 344 3568 374 5568
rect 630 3568 660 5568
rect 916 3568 946 5568
rect 1202 3568 1232 5568
rect 1488 3568 1518 5568
<< ndiff >>
rect 0 5556 58 5568
rect 0 3580 12 5556
rect 46 3580 58 5556
rect 0 3568 58 3580
rect 88 5556 146 5568
rect 88 3580 100 5556
rect 134 3580 146 5556
rect 88 3568 146 3580
rect 286 5556 344 5568
rect 286 3580 298 5556
rect 332 3580 344 5556
rect 286 3568 344 3580
rect 374 5556 432 5568
rect 374 3580 386 5556
rect 420 3580 432 5556
rect 374 3568 432 3580
rect 572 5556 630 5568
rect 572 3580 584 5556
rect 618 3580 630 5556
rect 572 3568 630 3580
rect 660 5556 718 5568
rect 660 3580 672 5556
rect 706 3580 718 5556
rect 660 3568 718 3580
rect 858 5556 916 5568
rect 858 3580 870 5556
rect 904 3580 916 5556
rect 858 3568 916 3580
rect 946 5556 1004 5568
rect 946 3580 958 5556
rect 992 3580 1004 5556
rect 946 3568 1004 3580
rect 1144 5556 1202 5568
rect 1144 3580 1156 5556
rect 1190 3580 1202 5556
rect 1144 3568 1202 3580
rect 1232 5556 1290 5568
rect 1232 3580 1244 5556
rect 1278 3580 1290 5556
rect 1232 3568 1290 3580
rect 1430 5556 1488 5568
rect 1430 3580 1442 5556
rect 1476 3580 1488 5556
rect 1430 3568 1488 3580
rect 1518 5556 1576 5568
rect 1518 3580 1530 5556
rect 1564 3580 1576 5556
rect 1518 3568 1576 3580
<< ndiffc >>
rect 12 3580 46 5556
rect 100 3580 134 5556
rect 298 3580 332 5556
rect 386 3580 420 5556
rect 584 3580 618 5556
rect 672 3580 706 5556
rect 870 3580 904 5556
rect 958 3580 992 5556
rect 1156 3580 1190 5556
rect 1244 3580 1278 5556
rect 1442 3580 1476 5556
rect 1530 3580 1564 5556
<< psubdiff >>
rect -60 3025 1636 3068
rect -60 2991 -20 3025
rect 1596 2991 1636 3025
rect -60 2948 1636 2991
rect -360 2536 11776 2576
rect -360 2533 -317 2536
rect -283 2533 11699 2536
rect 11733 2533 11776 2536
rect -360 2499 -320 2533
rect 11736 2499 11776 2533
rect -360 -723 -317 2499
rect -283 2456 11699 2499
rect -283 -680 -240 2456
rect 11656 -680 11699 2456
rect -283 -723 11699 -680
rect 11733 -723 11776 2499
rect -360 -757 -320 -723
rect 11736 -757 11776 -723
rect -360 -760 -317 -757
rect -283 -760 11699 -757
rect 11733 -760 11776 -757
rect -360 -800 11776 -760
<< nsubdiff >>
rect -423 6066 1999 6109
rect -423 6032 -263 6066
rect 1839 6032 1999 6066
rect -423 5989 1999 6032
rect -423 5949 -303 5989
rect -423 2865 -380 5949
rect -346 2865 -303 5949
rect 1879 5949 1999 5989
rect -423 2825 -303 2865
rect 1879 2865 1922 5949
rect 1956 2865 1999 5949
rect 1879 2825 1999 2865
rect -423 2782 1999 2825
rect -423 2748 -263 2782
rect 1839 2748 1999 2782
rect -423 2705 1999 2748
<< psubdiffcont >>
rect -20 2991 1596 3025
rect -317 2533 -283 2536
rect 11699 2533 11733 2536
rect -320 2499 11736 2533
rect -317 -723 -283 2499
rect 11699 -723 11733 2499
rect -320 -757 11736 -723
rect -317 -760 -283 -757
rect 11699 -760 11733 -757
<< nsubdiffcont >>
rect -263 6032 1839 6066
rect -380 2865 -346 5949
rect 1922 2865 1956 5949
rect -263 2748 1839 2782
<< poly >>
rect 40 5640 106 5656
rect 40 5606 56 5640
rect 90 5606 106 5640
rect 40 5590 106 5606
rect 326 5640 392 5656
rect 326 5606 342 5640
rect 376 5606 392 5640
rect 326 5590 392 5606
rect 612 5640 678 5656
rect 612 5606 628 5640
rect 662 5606 678 5640
rect 612 5590 678 5606
rect 898 5640 964 5656
rect 898 5606 914 5640
rect 948 5606 964 5640
rect 898 5590 964 5606
rect 1184 5640 1250 5656
rect 1184 5606 1200 5640
rect 1234 5606 1250 5640
rect 1184 5590 1250 5606
rect 1470 5640 1536 5656
rect 1470 5606 1486 5640
rect 1520 5606 1536 5640
rect 1470 5590 1536 5606
rect 58 5568 88 5590
rect 344 5568 374 5590
rect 630 5568 660 5590
rect 916 5568 946 5590
rect 1202 5568 1232 5590
rect 1488 5568 1518 5590
rect 58 3542 88 3568
rect 344 3542 374 3568
rect 630 3542 660 3568
rect 916 3542 946 3568
rect 1202 3542 1232 3568
rect 1488 3542 1518 3568
<< polycont >>
rect 56 5606 90 5640
rect 342 5606 376 5640
rect 628 5606 662 5640
rect 914 5606 948 5640
rect 1200 5606 1234 5640
rect 1486 5606 1520 5640
<< locali >>
rect -397 6066 1973 6083
rect -397 6032 -263 6066
rect 1839 6032 1973 6066
rect -397 6015 1973 6032
rect -397 5949 -329 6015
rect -397 2865 -380 5949
rect -346 2865 -329 5949
rect 1905 5949 1973 6015
rect 40 5606 56 5640
rect 90 5606 106 5640
rect 326 5606 342 5640
rect 376 5606 392 5640
rect 612 5606 628 5640
rect 662 5606 678 5640
rect 898 5606 914 5640
rect 948 5606 964 5640
rect 1184 5606 1200 5640
rect 1234 5606 1250 5640
rect 1470 5606 1486 5640
rect 1520 5606 1536 5640
rect 12 5556 46 5572
rect 12 3564 46 3580
rect 100 5556 134 5572
rect 100 3564 134 3580
rect 298 5556 332 5572
rect 298 3564 332 3580
rect 386 5556 420 5572
rect 386 3564 420 3580
rect 584 5556 618 5572
rect 584 3564 618 3580
rect 672 5556 706 5572
rect 672 3564 706 3580
rect 870 5556 904 5572
rect 870 3564 904 3580
rect 958 5556 992 5572
rect 958 3564 992 3580
rect 1156 5556 1190 5572
rect 1156 3564 1190 3580
rect 1244 5556 1278 5572
rect 1244 3564 1278 3580
rect 1442 5556 1476 5572
rect 1442 3564 1476 3580
rect 1530 5556 1564 5572
rect 1530 3564 1564 3580
rect -40 3025 1616 3042
rect -40 2991 -20 3025
rect 1596 2991 1616 3025
rect -40 2974 1616 2991
rect -397 2799 -329 2865
rect 1905 2865 1922 5949
rect 1956 2865 1973 5949
rect 1905 2799 1973 2865
rect -397 2782 1973 2799
rect -397 2748 -263 2782
rect 1839 2748 1973 2782
rect -397 2731 1973 2748
rect -334 2550 -266 2556
rect 11682 2550 11750 2556
rect -340 2536 11756 2550
rect -340 2533 -317 2536
rect -283 2533 11699 2536
rect 11733 2533 11756 2536
rect -340 2499 -320 2533
rect 11736 2499 11756 2533
rect -340 2482 -317 2499
rect -334 -706 -317 2482
rect -340 -723 -317 -706
rect -283 2482 11699 2499
rect -283 -706 -266 2482
rect 11682 -706 11699 2482
rect -283 -723 11699 -706
rect 11733 2482 11756 2499
rect 11733 -706 11750 2482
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
rect -263 6032 1839 6066
rect -380 2865 -346 5949
rect 56 5606 90 5640
rect 342 5606 376 5640
rect 628 5606 662 5640
rect 914 5606 948 5640
rect 1200 5606 1234 5640
rect 1486 5606 1520 5640
rect 12 3580 46 5556
rect 100 3580 134 5556
rect 298 3580 332 5556
rect 386 3580 420 5556
rect 584 3580 618 5556
rect 672 3580 706 5556
rect 870 3580 904 5556
rect 958 3580 992 5556
rect 1156 3580 1190 5556
rect 1244 3580 1278 5556
rect 1442 3580 1476 5556
rect 1530 3580 1564 5556
rect -20 2991 1596 3025
rect 1922 2865 1956 5949
rect -263 2748 1839 2782
rect -317 2533 -283 2536
rect 11699 2533 11733 2536
rect -320 2499 11736 2533
rect -317 -723 -283 2499
rect 11699 -723 11733 2499
rect -320 -757 11736 -723
rect -317 -760 -283 -757
rect 11699 -760 11733 -757
<< metal1 >>
rect -403 6066 1979 6089
rect -403 6032 -263 6066
rect 1839 6032 1979 6066
rect -403 6009 1979 6032
rect -403 5949 -323 6009
rect -403 2865 -380 5949
rect -346 2865 -323 5949
rect 1899 5949 1979 6009
rect 33 5832 113 5846
rect 33 5780 47 5832
rect 99 5780 113 5832
rect 33 5766 113 5780
rect 319 5832 399 5846
rect 319 5780 333 5832
rect 385 5780 399 5832
rect 319 5766 399 5780
rect 605 5832 685 5846
rect 605 5780 619 5832
rect 671 5780 685 5832
rect 605 5766 685 5780
rect 891 5832 971 5846
rect 891 5780 905 5832
rect 957 5780 971 5832
rect 891 5766 971 5780
rect 1177 5832 1257 5846
rect 1177 5780 1191 5832
rect 1243 5780 1257 5832
rect 1177 5766 1257 5780
rect 1463 5832 1543 5846
rect 1463 5780 1477 5832
rect 1529 5780 1543 5832
rect 1463 5766 1543 5780
rect 43 5640 103 5766
rect 43 5636 56 5640
rect 44 5606 56 5636
rect 90 5636 103 5640
rect 329 5640 389 5766
rect 329 5636 342 5640
rect 90 5606 102 5636
rect 44 5600 102 5606
rect 330 5606 342 5636
rect 376 5636 389 5640
rect 615 5640 675 5766
rect 615 5636 628 5640
rect 376 5606 388 5636
rect 330 5600 388 5606
rect 616 5606 628 5636
rect 662 5636 675 5640
rect 901 5640 961 5766
rect 901 5636 914 5640
rect 662 5606 674 5636
rect 616 5600 674 5606
rect 902 5606 914 5636
rect 948 5636 961 5640
rect 1187 5640 1247 5766
rect 1187 5636 1200 5640
rect 948 5606 960 5636
rect 902 5600 960 5606
rect 1188 5606 1200 5636
rect 1234 5636 1247 5640
rect 1473 5640 1533 5766
rect 1473 5636 1486 5640
rect 1234 5606 1246 5636
rect 1188 5600 1246 5606
rect 1474 5606 1486 5636
rect 1520 5636 1533 5640
rect 1520 5606 1532 5636
rect 1474 5600 1532 5606
rect 6 5556 52 5568
rect 6 3580 12 5556
rect 46 3580 52 5556
rect 6 3048 52 3580
rect 94 5556 140 5568
rect 94 3580 100 5556
rect 134 3580 140 5556
rect 94 3268 140 3580
rect 292 5556 338 5568
rect 292 3580 298 5556
rect 332 3580 338 5556
rect 94 3254 174 3268
rect 94 3202 108 3254
rect 160 3202 174 3254
rect 94 3188 174 3202
rect 292 3048 338 3580
rect 380 5556 426 5568
rect 380 3580 386 5556
rect 420 3580 426 5556
rect 380 3268 426 3580
rect 578 5556 624 5568
rect 578 3580 584 5556
rect 618 3580 624 5556
rect 380 3254 460 3268
rect 380 3202 394 3254
rect 446 3202 460 3254
rect 380 3188 460 3202
rect 578 3048 624 3580
rect 666 5556 712 5568
rect 666 3580 672 5556
rect 706 3580 712 5556
rect 666 3268 712 3580
rect 864 5556 910 5568
rect 864 3580 870 5556
rect 904 3580 910 5556
rect 666 3254 746 3268
rect 666 3202 680 3254
rect 732 3202 746 3254
rect 666 3188 746 3202
rect 864 3048 910 3580
rect 952 5556 998 5568
rect 952 3580 958 5556
rect 992 3580 998 5556
rect 952 3268 998 3580
rect 1150 5556 1196 5568
rect 1150 3580 1156 5556
rect 1190 3580 1196 5556
rect 952 3254 1032 3268
rect 952 3202 966 3254
rect 1018 3202 1032 3254
rect 952 3188 1032 3202
rect 1150 3048 1196 3580
rect 1238 5556 1284 5568
rect 1238 3580 1244 5556
rect 1278 3580 1284 5556
rect 1238 3268 1284 3580
rect 1436 5556 1482 5568
rect 1436 3580 1442 5556
rect 1476 3580 1482 5556
rect 1238 3254 1318 3268
rect 1238 3202 1252 3254
rect 1304 3202 1318 3254
rect 1238 3188 1318 3202
rect 1436 3048 1482 3580
rect 1524 5556 1570 5568
rect 1524 3580 1530 5556
rect 1564 3580 1570 5556
rect 1524 3268 1570 3580
rect 1524 3254 1604 3268
rect 1524 3202 1538 3254
rect 1590 3202 1604 3254
rect 1524 3188 1604 3202
rect 1899 3254 1922 5949
rect 1956 3254 1979 5949
rect 12476 5832 12556 5846
rect 12476 5780 12490 5832
rect 12542 5780 12556 5832
rect 1899 3202 1913 3254
rect 1965 3202 1979 3254
rect -40 3034 1616 3048
rect -40 3025 20 3034
rect 260 3025 1616 3034
rect -40 2991 -20 3025
rect 1596 2991 1616 3025
rect -40 2982 20 2991
rect 260 2982 1616 2991
rect -40 2968 1616 2982
rect -403 2805 -323 2865
rect 1899 2865 1922 3202
rect 1956 2865 1979 3202
rect 1899 2805 1979 2865
rect -403 2782 1979 2805
rect -403 2748 -263 2782
rect 1839 2748 1979 2782
rect -403 2725 1979 2748
rect 12076 3434 12156 3448
rect 12076 3382 12090 3434
rect 12142 3382 12156 3434
rect 12076 3034 12156 3382
rect 12076 2982 12090 3034
rect 12142 2982 12156 3034
rect -340 2536 11756 2556
rect -340 2533 -317 2536
rect -283 2533 11699 2536
rect 11733 2533 11756 2536
rect -340 2499 -320 2533
rect 11736 2499 11756 2533
rect -340 1044 -317 2499
rect -283 2476 11699 2499
rect -283 1044 -260 2476
rect 33 2322 113 2336
rect 33 2270 47 2322
rect 99 2270 113 2322
rect 33 2256 113 2270
rect 319 2322 399 2336
rect 319 2270 333 2322
rect 385 2270 399 2322
rect 319 2256 399 2270
rect 605 2322 685 2336
rect 605 2270 619 2322
rect 671 2270 685 2322
rect 605 2256 685 2270
rect 891 2322 971 2336
rect 891 2270 905 2322
rect 957 2270 971 2322
rect 891 2256 971 2270
rect 43 2126 103 2256
rect 329 2126 389 2256
rect 615 2126 675 2256
rect 901 2126 961 2256
rect 6 1258 52 1558
rect 94 1438 140 1558
rect 94 1424 174 1438
rect 94 1372 108 1424
rect 160 1372 174 1424
rect 94 1358 174 1372
rect 292 1258 338 1558
rect 380 1438 426 1558
rect 380 1424 460 1438
rect 380 1372 394 1424
rect 446 1372 460 1424
rect 380 1358 460 1372
rect 578 1258 624 1558
rect 666 1438 712 1558
rect 666 1424 746 1438
rect 666 1372 680 1424
rect 732 1372 746 1424
rect 666 1358 746 1372
rect 864 1258 910 1558
rect 952 1438 998 1558
rect 952 1424 1032 1438
rect 952 1372 966 1424
rect 1018 1372 1032 1424
rect 952 1358 1032 1372
rect -28 1244 52 1258
rect -28 1192 -14 1244
rect 38 1192 52 1244
rect -28 1178 52 1192
rect 258 1244 338 1258
rect 258 1192 272 1244
rect 324 1192 338 1244
rect 258 1178 338 1192
rect 544 1244 624 1258
rect 544 1192 558 1244
rect 610 1192 624 1244
rect 544 1178 624 1192
rect 830 1244 910 1258
rect 830 1192 844 1244
rect 896 1192 910 1244
rect 830 1178 910 1192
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
rect 11676 -700 11699 2476
rect -283 -723 11699 -700
rect 11733 -723 11756 2499
rect 11876 1244 11956 1258
rect 11876 1192 11890 1244
rect 11942 1192 11956 1244
rect 11876 -134 11956 1192
rect 11876 -186 11890 -134
rect 11942 -186 11956 -134
rect 11876 -200 11956 -186
rect 12076 864 12156 2982
rect 12476 2322 12556 5780
rect 12476 2270 12490 2322
rect 12542 2270 12556 2322
rect 12476 1424 12556 2270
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
rect 47 5780 99 5832
rect 333 5780 385 5832
rect 619 5780 671 5832
rect 905 5780 957 5832
rect 1191 5780 1243 5832
rect 1477 5780 1529 5832
rect 108 3202 160 3254
rect 394 3202 446 3254
rect 680 3202 732 3254
rect 966 3202 1018 3254
rect 1252 3202 1304 3254
rect 1538 3202 1590 3254
rect 12490 5780 12542 5832
rect 1913 3202 1922 3254
rect 1922 3202 1956 3254
rect 1956 3202 1965 3254
rect 20 3025 260 3034
rect 20 2991 260 3025
rect 20 2982 260 2991
rect 12090 3382 12142 3434
rect 12090 2982 12142 3034
rect 47 2270 99 2322
rect 333 2270 385 2322
rect 619 2270 671 2322
rect 905 2270 957 2322
rect 108 1372 160 1424
rect 394 1372 446 1424
rect 680 1372 732 1424
rect 966 1372 1018 1424
rect -14 1192 38 1244
rect 272 1192 324 1244
rect 558 1192 610 1244
rect 844 1192 896 1244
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
rect 12490 2270 12542 2322
rect 12490 1372 12542 1424
rect 12090 812 12142 864
rect 12090 -366 12142 -314
rect 12290 992 12342 1044
rect 12290 -546 12342 -494
<< metal2 >>
rect 33 5832 113 5846
rect 33 5826 47 5832
rect 23 5786 47 5826
rect 33 5780 47 5786
rect 99 5826 113 5832
rect 319 5832 399 5846
rect 319 5826 333 5832
rect 99 5786 333 5826
rect 99 5780 113 5786
rect 33 5766 113 5780
rect 319 5780 333 5786
rect 385 5826 399 5832
rect 605 5832 685 5846
rect 605 5826 619 5832
rect 385 5786 619 5826
rect 385 5780 399 5786
rect 319 5766 399 5780
rect 605 5780 619 5786
rect 671 5826 685 5832
rect 891 5832 971 5846
rect 891 5826 905 5832
rect 671 5786 905 5826
rect 671 5780 685 5786
rect 605 5766 685 5780
rect 891 5780 905 5786
rect 957 5826 971 5832
rect 1177 5832 1257 5846
rect 1177 5826 1191 5832
rect 957 5786 1191 5826
rect 957 5780 971 5786
rect 891 5766 971 5780
rect 1177 5780 1191 5786
rect 1243 5826 1257 5832
rect 1463 5832 1543 5846
rect 1463 5826 1477 5832
rect 1243 5786 1477 5826
rect 1243 5780 1257 5786
rect 1177 5766 1257 5780
rect 1463 5780 1477 5786
rect 1529 5826 1543 5832
rect 12476 5832 12556 5846
rect 12476 5826 12490 5832
rect 1529 5786 12490 5826
rect 1529 5780 1543 5786
rect 1463 5766 1543 5780
rect 12476 5780 12490 5786
rect 12542 5826 12556 5832
rect 12542 5786 12816 5826
rect 12542 5780 12556 5786
rect 12476 5766 12556 5780
rect -606 3434 12816 3448
rect -606 3382 12090 3434
rect 12142 3382 12816 3434
rect -606 3368 12816 3382
rect -606 3254 12816 3268
rect -606 3202 108 3254
rect 160 3202 394 3254
rect 446 3202 680 3254
rect 732 3202 966 3254
rect 1018 3202 1252 3254
rect 1304 3202 1538 3254
rect 1590 3202 1913 3254
rect 1965 3202 12816 3254
rect -606 3188 12816 3202
rect -606 3034 12816 3048
rect -606 2982 20 3034
rect 260 2982 12090 3034
rect 12142 2982 12816 3034
rect -606 2968 12816 2982
rect 33 2322 113 2336
rect 33 2316 47 2322
rect 23 2276 47 2316
rect 33 2270 47 2276
rect 99 2316 113 2322
rect 319 2322 399 2336
rect 319 2316 333 2322
rect 99 2276 333 2316
rect 99 2270 113 2276
rect 33 2256 113 2270
rect 319 2270 333 2276
rect 385 2316 399 2322
rect 605 2322 685 2336
rect 605 2316 619 2322
rect 385 2276 619 2316
rect 385 2270 399 2276
rect 319 2256 399 2270
rect 605 2270 619 2276
rect 671 2316 685 2322
rect 891 2322 971 2336
rect 891 2316 905 2322
rect 671 2276 905 2316
rect 671 2270 685 2276
rect 605 2256 685 2270
rect 891 2270 905 2276
rect 957 2316 971 2322
rect 12476 2322 12556 2336
rect 12476 2316 12490 2322
rect 957 2276 12490 2316
rect 957 2270 971 2276
rect 891 2256 971 2270
rect 12476 2270 12490 2276
rect 12542 2316 12556 2322
rect 12542 2276 12816 2316
rect 12542 2270 12556 2276
rect 12476 2256 12556 2270
rect 94 1424 174 1438
rect 94 1418 108 1424
rect 74 1378 108 1418
rect 94 1372 108 1378
rect 160 1418 174 1424
rect 380 1424 460 1438
rect 380 1418 394 1424
rect 160 1378 394 1418
rect 160 1372 174 1378
rect 94 1358 174 1372
rect 380 1372 394 1378
rect 446 1418 460 1424
rect 666 1424 746 1438
rect 666 1418 680 1424
rect 446 1378 680 1418
rect 446 1372 460 1378
rect 380 1358 460 1372
rect 666 1372 680 1378
rect 732 1418 746 1424
rect 952 1424 1032 1438
rect 952 1418 966 1424
rect 732 1378 966 1418
rect 732 1372 746 1378
rect 666 1358 746 1372
rect 952 1372 966 1378
rect 1018 1418 1032 1424
rect 12476 1424 12556 1438
rect 12476 1418 12490 1424
rect 1018 1378 12490 1418
rect 1018 1372 1032 1378
rect 952 1358 1032 1372
rect 12476 1372 12490 1378
rect 12542 1418 12556 1424
rect 12542 1378 12816 1418
rect 12542 1372 12556 1378
rect 12476 1358 12556 1372
rect -28 1244 52 1258
rect -28 1192 -14 1244
rect 38 1238 52 1244
rect 258 1244 338 1258
rect 258 1238 272 1244
rect 38 1198 272 1238
rect 38 1192 52 1198
rect -28 1178 52 1192
rect 258 1192 272 1198
rect 324 1238 338 1244
rect 544 1244 624 1258
rect 544 1238 558 1244
rect 324 1198 558 1238
rect 324 1192 338 1198
rect 258 1178 338 1192
rect 544 1192 558 1198
rect 610 1238 624 1244
rect 830 1244 910 1258
rect 830 1238 844 1244
rect 610 1198 844 1238
rect 610 1192 624 1198
rect 544 1178 624 1192
rect 830 1192 844 1198
rect 896 1238 910 1244
rect 11876 1244 11956 1258
rect 11876 1238 11890 1244
rect 896 1198 11890 1238
rect 896 1192 910 1198
rect 830 1178 910 1192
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
use sky130_fd_pr__nfet_01v8_2JHC94  XM4_1
timestamp 0
transform 1 0 73 0 1 1839
box -73 -307 73 307
use sky130_fd_pr__nfet_01v8_2JHC94  XM4_2
timestamp 0
transform 1 0 359 0 1 1839
box -73 -307 73 307
use sky130_fd_pr__nfet_01v8_2JHC94  XM4_3
timestamp 0
transform 1 0 645 0 1 1839
box -73 -307 73 307
use sky130_fd_pr__nfet_01v8_2JHC94  XM4_4
timestamp 0
transform 1 0 931 0 1 1839
box -73 -307 73 307
<< labels >>
flabel metal2 12736 3188 12816 3268 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 12736 -560 12816 -480 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 12736 1378 12816 1418 0 FreeSans 320 0 0 0 in
port 3 nsew
flabel metal2 12736 -360 12816 -320 0 FreeSans 320 0 0 0 y
port 4 nsew
flabel metal2 12736 -180 12816 -140 0 FreeSans 320 0 0 0 a
<< properties >>
string hk_island -2.53 13.110000000000005 10.409999999999997 30.960000000000004 9.694999999999997
string hk_order_m12 DAAAABAAAAD
string hk_ports vdd 16.140000000000004 vss -2.6 in 6.990000000000001 y -1.7
string hk_ring -1.5 -3.7 58.580000000000005 12.58
string hk_xb 64.08000000000001
<< end >>
