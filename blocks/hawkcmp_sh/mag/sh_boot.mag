magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1227 8628 1373 8648
rect -1237 8461 7188 8628
rect -1460 3966 7188 8461
rect -1560 -1860 7188 3966
rect -1560 -1880 1752 -1860
<< dnwell >>
rect 320 880 2176 3718
<< nwell >>
rect -200 6433 346 7201
rect -200 4638 1002 5766
rect 240 3512 2256 3798
rect 240 1086 526 3512
rect 1970 1086 2256 3512
rect 240 800 2256 1086
<< pwell >>
rect 526 1086 1970 3512
<< nmos >>
rect 804 2466 834 2550
rect 1090 2466 1120 2634
rect 1376 2466 1406 2550
rect 1662 2466 1692 2634
<< ndiff >>
rect 1032 2622 1090 2634
rect 746 2538 804 2550
rect 746 2478 758 2538
rect 792 2478 804 2538
rect 746 2466 804 2478
rect 834 2538 892 2550
rect 834 2478 846 2538
rect 880 2478 892 2538
rect 834 2466 892 2478
rect 1032 2478 1044 2622
rect 1078 2478 1090 2622
rect 1032 2466 1090 2478
rect 1120 2622 1178 2634
rect 1120 2478 1132 2622
rect 1166 2478 1178 2622
rect 1604 2622 1662 2634
rect 1120 2466 1178 2478
rect 1318 2538 1376 2550
rect 1318 2478 1330 2538
rect 1364 2478 1376 2538
rect 1318 2466 1376 2478
rect 1406 2538 1464 2550
rect 1406 2478 1418 2538
rect 1452 2478 1464 2538
rect 1406 2466 1464 2478
rect 1604 2478 1616 2622
rect 1650 2478 1662 2622
rect 1604 2466 1662 2478
rect 1692 2622 1750 2634
rect 1692 2478 1704 2622
rect 1738 2478 1750 2622
rect 1692 2466 1750 2478
<< ndiffc >>
rect 758 2478 792 2538
rect 846 2478 880 2538
rect 1044 2478 1078 2622
rect 1132 2478 1166 2622
rect 1330 2478 1364 2538
rect 1418 2478 1452 2538
rect 1616 2478 1650 2622
rect 1704 2478 1738 2622
<< psubdiff >>
rect -300 2666 -180 2706
rect -300 -543 -257 2666
rect -223 -500 -180 2666
rect 686 1203 1810 1246
rect 686 1169 726 1203
rect 1770 1169 1810 1203
rect 686 1126 1810 1169
rect -223 -543 492 -500
rect -300 -577 -260 -543
rect 452 -577 492 -543
rect -300 -580 -257 -577
rect -223 -580 492 -577
rect -300 -620 492 -580
<< nsubdiff >>
rect -60 6570 206 6613
rect -60 6536 -20 6570
rect 166 6536 206 6570
rect -60 6493 206 6536
rect -60 4775 862 4818
rect -60 4741 -20 4775
rect 822 4741 862 4775
rect -60 4698 862 4741
rect 323 3672 2173 3715
rect 323 3638 483 3672
rect 2013 3638 2173 3672
rect 323 3595 2173 3638
rect 323 3555 443 3595
rect 323 1043 366 3555
rect 400 1043 443 3555
rect 2053 3555 2173 3595
rect 323 1003 443 1043
rect 2053 1043 2096 3555
rect 2130 1043 2173 3555
rect 2053 1003 2173 1043
rect 323 960 2173 1003
rect 323 926 483 960
rect 2013 926 2173 960
rect 323 883 2173 926
<< psubdiffcont >>
rect -257 -543 -223 2666
rect 726 1169 1770 1203
rect -260 -577 452 -543
rect -257 -580 -223 -577
<< nsubdiffcont >>
rect -20 6536 166 6570
rect -20 4741 822 4775
rect 483 3638 2013 3672
rect 366 1043 400 3555
rect 2096 1043 2130 3555
rect 483 926 2013 960
<< poly >>
rect 1072 2706 1138 2722
rect 1072 2672 1088 2706
rect 1122 2672 1138 2706
rect 1072 2656 1138 2672
rect 1644 2706 1710 2722
rect 1644 2672 1660 2706
rect 1694 2672 1710 2706
rect 1644 2656 1710 2672
rect 786 2622 852 2638
rect 1090 2634 1120 2656
rect 786 2588 802 2622
rect 836 2588 852 2622
rect 786 2572 852 2588
rect 804 2550 834 2572
rect 1358 2622 1424 2638
rect 1662 2634 1692 2656
rect 1358 2588 1374 2622
rect 1408 2588 1424 2622
rect 1358 2572 1424 2588
rect 1376 2550 1406 2572
rect 804 2440 834 2466
rect 1090 2440 1120 2466
rect 1376 2440 1406 2466
rect 1662 2440 1692 2466
<< polycont >>
rect 1088 2672 1122 2706
rect 1660 2672 1694 2706
rect 802 2588 836 2622
rect 1374 2588 1408 2622
<< locali >>
rect -40 6570 186 6587
rect -40 6536 -20 6570
rect 166 6536 186 6570
rect -40 6519 186 6536
rect -40 4775 842 4792
rect -40 4741 -20 4775
rect 822 4741 842 4775
rect -40 4724 842 4741
rect 349 3672 2147 3689
rect 349 3638 483 3672
rect 2013 3638 2147 3672
rect 349 3621 2147 3638
rect 349 3555 417 3621
rect -274 2666 -206 2686
rect -274 -526 -257 2666
rect -280 -543 -257 -526
rect -223 -526 -206 2666
rect 349 1043 366 3555
rect 400 1043 417 3555
rect 2079 3555 2147 3621
rect 1072 2672 1088 2706
rect 1122 2672 1138 2706
rect 1644 2672 1660 2706
rect 1694 2672 1710 2706
rect 1044 2622 1078 2638
rect 786 2588 802 2622
rect 836 2588 852 2622
rect 758 2538 792 2554
rect 758 2462 792 2478
rect 846 2538 880 2554
rect 846 2462 880 2478
rect 1044 2462 1078 2478
rect 1132 2622 1166 2638
rect 1616 2622 1650 2638
rect 1358 2588 1374 2622
rect 1408 2588 1424 2622
rect 1132 2462 1166 2478
rect 1330 2538 1364 2554
rect 1330 2462 1364 2478
rect 1418 2538 1452 2554
rect 1418 2462 1452 2478
rect 1616 2462 1650 2478
rect 1704 2622 1738 2638
rect 1704 2462 1738 2478
rect 706 1203 1790 1220
rect 706 1169 726 1203
rect 1770 1169 1790 1203
rect 706 1152 1790 1169
rect 349 977 417 1043
rect 2079 1043 2096 3555
rect 2130 1043 2147 3555
rect 2079 977 2147 1043
rect 349 960 2147 977
rect 349 926 483 960
rect 2013 926 2147 960
rect 349 909 2147 926
rect -223 -543 472 -526
rect -280 -577 -260 -543
rect 452 -577 472 -543
rect -280 -580 -257 -577
rect -223 -580 472 -577
rect -280 -594 472 -580
rect -274 -600 -206 -594
<< viali >>
rect -20 6536 166 6570
rect -20 4741 822 4775
rect 483 3638 2013 3672
rect -257 -543 -223 2666
rect 366 1043 400 3555
rect 1088 2672 1122 2706
rect 1660 2672 1694 2706
rect 802 2588 836 2622
rect 758 2478 792 2538
rect 846 2478 880 2538
rect 1044 2478 1078 2622
rect 1132 2478 1166 2622
rect 1374 2588 1408 2622
rect 1330 2478 1364 2538
rect 1418 2478 1452 2538
rect 1616 2478 1650 2622
rect 1704 2478 1738 2622
rect 726 1169 1770 1203
rect 2096 1043 2130 3555
rect 483 926 2013 960
rect -260 -577 452 -543
rect -257 -580 -223 -577
<< metal1 >>
rect 33 7374 113 7388
rect 33 7322 47 7374
rect 99 7322 113 7374
rect 33 7308 113 7322
rect 43 7178 103 7308
rect 6 6593 52 6933
rect 94 6813 140 6933
rect 94 6799 174 6813
rect 94 6747 108 6799
rect 160 6747 174 6799
rect 94 6733 174 6747
rect 3016 6799 3096 6813
rect 3016 6747 3030 6799
rect 3082 6747 3096 6799
rect -40 6579 186 6593
rect -40 6570 20 6579
rect 146 6570 186 6579
rect -40 6536 -20 6570
rect 166 6536 186 6570
rect -40 6527 20 6536
rect 146 6527 186 6536
rect -40 6513 186 6527
rect 689 6119 769 6133
rect 689 6067 703 6119
rect 755 6067 769 6119
rect 689 6053 769 6067
rect 3016 6119 3096 6747
rect 3016 6067 3030 6119
rect 3082 6067 3096 6119
rect 218 5939 298 5953
rect 218 5913 232 5939
rect 62 5887 232 5913
rect 284 5913 298 5939
rect 284 5887 454 5913
rect 62 5659 454 5887
rect 699 5743 759 6053
rect 6 5378 52 5498
rect -28 5364 52 5378
rect -28 5312 -14 5364
rect 38 5312 52 5364
rect -28 5298 52 5312
rect 464 4798 510 5498
rect 662 4798 708 5498
rect 750 5198 796 5498
rect 750 5184 830 5198
rect 750 5132 764 5184
rect 816 5132 830 5184
rect 750 5118 830 5132
rect -40 4784 842 4798
rect -40 4775 20 4784
rect 260 4775 842 4784
rect -40 4741 -20 4775
rect 822 4741 842 4775
rect -40 4732 20 4741
rect 260 4732 842 4741
rect -40 4718 842 4732
rect 343 3672 2153 3695
rect 343 3638 483 3672
rect 2013 3638 2153 3672
rect 343 3615 2153 3638
rect 343 3555 423 3615
rect 33 3438 113 3452
rect 33 3338 47 3438
rect 99 3338 113 3438
rect 33 3324 113 3338
rect -280 2666 -200 2686
rect -280 -543 -257 2666
rect -223 -520 -200 2666
rect 43 2654 103 3324
rect 6 2346 52 2466
rect -28 2332 52 2346
rect -28 2280 -14 2332
rect 38 2280 52 2332
rect -28 2266 52 2280
rect 94 2346 140 2466
rect 94 2332 174 2346
rect 94 2280 108 2332
rect 160 2280 174 2332
rect 94 2266 174 2280
rect 343 1043 366 3555
rect 400 1043 423 3555
rect 2073 3555 2153 3615
rect 1637 3258 1717 3272
rect 1637 3206 1651 3258
rect 1703 3206 1717 3258
rect 1637 3192 1717 3206
rect 2073 3258 2096 3555
rect 2130 3258 2153 3555
rect 2073 3206 2087 3258
rect 2139 3206 2153 3258
rect 1351 3078 1431 3092
rect 1351 3026 1365 3078
rect 1417 3026 1431 3078
rect 1351 3012 1431 3026
rect 779 2898 859 2912
rect 779 2846 793 2898
rect 845 2846 859 2898
rect 779 2832 859 2846
rect 1065 2898 1145 2912
rect 1065 2846 1079 2898
rect 1131 2846 1145 2898
rect 1065 2832 1145 2846
rect 789 2622 849 2832
rect 1075 2706 1135 2832
rect 1075 2702 1088 2706
rect 1076 2672 1088 2702
rect 1122 2702 1135 2706
rect 1122 2672 1134 2702
rect 1076 2666 1134 2672
rect 789 2618 802 2622
rect 790 2588 802 2618
rect 836 2618 849 2622
rect 1038 2622 1084 2634
rect 836 2588 848 2618
rect 790 2582 848 2588
rect 752 2538 798 2550
rect 752 2478 758 2538
rect 792 2478 798 2538
rect 752 2166 798 2478
rect 840 2538 886 2550
rect 840 2478 846 2538
rect 880 2478 886 2538
rect 840 2346 886 2478
rect 1038 2478 1044 2622
rect 1078 2478 1084 2622
rect 840 2332 920 2346
rect 840 2280 854 2332
rect 906 2280 920 2332
rect 840 2266 920 2280
rect 1038 2166 1084 2478
rect 718 2152 798 2166
rect 718 2100 732 2152
rect 784 2100 798 2152
rect 718 2086 798 2100
rect 1004 2152 1084 2166
rect 1004 2100 1018 2152
rect 1070 2100 1084 2152
rect 1004 2086 1084 2100
rect 1126 2622 1172 2634
rect 1126 2478 1132 2622
rect 1166 2478 1172 2622
rect 1361 2622 1421 3012
rect 1647 2706 1707 3192
rect 1647 2702 1660 2706
rect 1648 2672 1660 2702
rect 1694 2702 1707 2706
rect 1694 2672 1706 2702
rect 1648 2666 1706 2672
rect 1361 2618 1374 2622
rect 1362 2588 1374 2618
rect 1408 2618 1421 2622
rect 1610 2622 1656 2634
rect 1408 2588 1420 2618
rect 1362 2582 1420 2588
rect 1126 1226 1172 2478
rect 1324 2538 1370 2550
rect 1324 2478 1330 2538
rect 1364 2478 1370 2538
rect 1324 1226 1370 2478
rect 1412 2538 1458 2550
rect 1412 2478 1418 2538
rect 1452 2478 1458 2538
rect 1412 1806 1458 2478
rect 1610 2478 1616 2622
rect 1650 2478 1656 2622
rect 1412 1792 1492 1806
rect 1412 1740 1426 1792
rect 1478 1740 1492 1792
rect 1412 1726 1492 1740
rect 1610 1626 1656 2478
rect 1576 1612 1656 1626
rect 1576 1560 1590 1612
rect 1642 1560 1656 1612
rect 1576 1546 1656 1560
rect 1698 2622 1744 2634
rect 1698 2478 1704 2622
rect 1738 2478 1744 2622
rect 1698 1446 1744 2478
rect 1698 1432 1778 1446
rect 1698 1380 1712 1432
rect 1764 1380 1778 1432
rect 1698 1366 1778 1380
rect 706 1212 1790 1226
rect 706 1203 766 1212
rect 1006 1203 1790 1212
rect 706 1169 726 1203
rect 1770 1169 1790 1203
rect 706 1160 766 1169
rect 1006 1160 1790 1169
rect 706 1146 1790 1160
rect 343 983 423 1043
rect 2073 1043 2096 3206
rect 2130 1043 2153 3206
rect 2816 3438 2896 3452
rect 2816 3386 2830 3438
rect 2882 3386 2896 3438
rect 2616 1972 2696 1986
rect 2616 1920 2630 1972
rect 2682 1920 2696 1972
rect 2073 983 2153 1043
rect 343 960 2153 983
rect 343 926 483 960
rect 2013 926 2153 960
rect 343 903 2153 926
rect 2416 1612 2496 1626
rect 2416 1560 2430 1612
rect 2482 1560 2496 1612
rect 319 612 399 626
rect 319 560 333 612
rect 385 560 399 612
rect 319 546 399 560
rect 33 432 113 446
rect 33 380 47 432
rect 99 380 113 432
rect 33 366 113 380
rect 43 152 103 366
rect 329 236 389 546
rect 6 -520 52 0
rect 94 -120 140 0
rect 94 -134 174 -120
rect 94 -186 108 -134
rect 160 -186 174 -134
rect 94 -200 174 -186
rect 292 -520 338 0
rect 380 -300 426 0
rect 2416 -134 2496 1560
rect 2416 -186 2430 -134
rect 2482 -186 2496 -134
rect 2416 -200 2496 -186
rect 2616 1212 2696 1920
rect 2616 1160 2630 1212
rect 2682 1160 2696 1212
rect 380 -314 460 -300
rect 380 -366 394 -314
rect 446 -366 460 -314
rect 380 -380 460 -366
rect 2616 -314 2696 1160
rect 2816 432 2896 3386
rect 3016 1792 3096 6067
rect 3416 6579 3496 6593
rect 3416 6527 3430 6579
rect 3482 6527 3496 6579
rect 3016 1740 3030 1792
rect 3082 1740 3096 1792
rect 3016 1726 3096 1740
rect 3216 5939 3296 5953
rect 3216 5887 3230 5939
rect 3282 5887 3296 5939
rect 3216 5184 3296 5887
rect 3216 5132 3230 5184
rect 3282 5132 3296 5184
rect 3216 2898 3296 5132
rect 3416 5364 3496 6527
rect 3416 5312 3430 5364
rect 3482 5312 3496 5364
rect 3416 3258 3496 5312
rect 3616 5004 3696 5018
rect 3616 4952 3630 5004
rect 3682 4952 3696 5004
rect 3616 4784 3696 4952
rect 3616 4732 3630 4784
rect 3682 4732 3696 4784
rect 3616 4718 3696 4732
rect 3416 3206 3430 3258
rect 3482 3206 3496 3258
rect 3416 3192 3496 3206
rect 3216 2846 3230 2898
rect 3282 2846 3296 2898
rect 3216 1432 3296 2846
rect 3216 1380 3230 1432
rect 3282 1380 3296 1432
rect 3216 1366 3296 1380
rect 2816 380 2830 432
rect 2882 380 2896 432
rect 2816 366 2896 380
rect 2616 -366 2630 -314
rect 2682 -366 2696 -314
rect 2616 -380 2696 -366
rect -223 -534 472 -520
rect -223 -543 20 -534
rect 260 -543 472 -534
rect -280 -577 -260 -543
rect 452 -577 472 -543
rect -280 -580 -257 -577
rect -223 -580 20 -577
rect -280 -586 20 -580
rect 260 -586 472 -577
rect -280 -600 472 -586
<< via1 >>
rect 47 7322 99 7374
rect 108 6747 160 6799
rect 3030 6747 3082 6799
rect 20 6570 146 6579
rect 20 6536 146 6570
rect 20 6527 146 6536
rect 703 6067 755 6119
rect 3030 6067 3082 6119
rect 232 5887 284 5939
rect -14 5312 38 5364
rect 764 5132 816 5184
rect 20 4775 260 4784
rect 20 4741 260 4775
rect 20 4732 260 4741
rect 47 3338 99 3438
rect -14 2280 38 2332
rect 108 2280 160 2332
rect 1651 3206 1703 3258
rect 2087 3206 2096 3258
rect 2096 3206 2130 3258
rect 2130 3206 2139 3258
rect 1365 3026 1417 3078
rect 793 2846 845 2898
rect 1079 2846 1131 2898
rect 854 2280 906 2332
rect 732 2100 784 2152
rect 1018 2100 1070 2152
rect 1426 1740 1478 1792
rect 1590 1560 1642 1612
rect 1712 1380 1764 1432
rect 766 1203 1006 1212
rect 766 1169 1006 1203
rect 766 1160 1006 1169
rect 2830 3386 2882 3438
rect 2630 1920 2682 1972
rect 2430 1560 2482 1612
rect 333 560 385 612
rect 47 380 99 432
rect 108 -186 160 -134
rect 2430 -186 2482 -134
rect 2630 1160 2682 1212
rect 394 -366 446 -314
rect 3430 6527 3482 6579
rect 3030 1740 3082 1792
rect 3230 5887 3282 5939
rect 3230 5132 3282 5184
rect 3430 5312 3482 5364
rect 3630 4952 3682 5004
rect 3630 4732 3682 4784
rect 3430 3206 3482 3258
rect 3230 2846 3282 2898
rect 3230 1380 3282 1432
rect 2830 380 2882 432
rect 2630 -366 2682 -314
rect 20 -543 260 -534
rect 20 -577 260 -543
rect 20 -586 260 -577
<< metal2 >>
rect 33 7374 113 7388
rect 33 7368 47 7374
rect 23 7328 47 7368
rect 33 7322 47 7328
rect 99 7368 113 7374
rect 99 7328 5928 7368
rect 99 7322 113 7328
rect 33 7308 113 7322
rect 94 6799 174 6813
rect 94 6793 108 6799
rect 74 6753 108 6793
rect 94 6747 108 6753
rect 160 6793 174 6799
rect 3016 6799 3096 6813
rect 3016 6793 3030 6799
rect 160 6753 3030 6793
rect 160 6747 174 6753
rect 94 6733 174 6747
rect 3016 6747 3030 6753
rect 3082 6793 3096 6799
rect 3082 6753 5928 6793
rect 3082 6747 3096 6753
rect 3016 6733 3096 6747
rect -100 6579 5928 6593
rect -100 6527 20 6579
rect 146 6527 3430 6579
rect 3482 6527 5928 6579
rect -100 6513 5928 6527
rect 689 6119 769 6133
rect 689 6113 703 6119
rect 679 6073 703 6113
rect 689 6067 703 6073
rect 755 6113 769 6119
rect 3016 6119 3096 6133
rect 3016 6113 3030 6119
rect 755 6073 3030 6113
rect 755 6067 769 6073
rect 689 6053 769 6067
rect 3016 6067 3030 6073
rect 3082 6113 3096 6119
rect 3082 6073 5928 6113
rect 3082 6067 3096 6073
rect 3016 6053 3096 6067
rect 218 5939 298 5953
rect 218 5933 232 5939
rect 42 5893 232 5933
rect 218 5887 232 5893
rect 284 5933 298 5939
rect 3216 5939 3296 5953
rect 3216 5933 3230 5939
rect 284 5893 3230 5933
rect 284 5887 298 5893
rect 218 5873 298 5887
rect 3216 5887 3230 5893
rect 3282 5933 3296 5939
rect 3282 5893 5928 5933
rect 3282 5887 3296 5893
rect 3216 5873 3296 5887
rect -100 5364 5928 5378
rect -100 5312 -14 5364
rect 38 5312 3430 5364
rect 3482 5312 5928 5364
rect -100 5298 5928 5312
rect 750 5184 830 5198
rect 750 5178 764 5184
rect 730 5138 764 5178
rect 750 5132 764 5138
rect 816 5178 830 5184
rect 3216 5184 3296 5198
rect 3216 5178 3230 5184
rect 816 5138 3230 5178
rect 816 5132 830 5138
rect 750 5118 830 5132
rect 3216 5132 3230 5138
rect 3282 5178 3296 5184
rect 3282 5138 5928 5178
rect 3282 5132 3296 5138
rect 3216 5118 3296 5132
rect -100 5004 5928 5018
rect -100 4952 3630 5004
rect 3682 4952 5928 5004
rect -100 4938 5928 4952
rect 3856 4798 3976 4818
rect -100 4790 5928 4798
rect -100 4784 3884 4790
rect -100 4732 20 4784
rect 260 4732 3630 4784
rect 3682 4732 3884 4784
rect -100 4726 3884 4732
rect 3948 4726 5928 4790
rect -100 4718 5928 4726
rect 3856 4698 3976 4718
rect 33 3438 113 3452
rect 33 3432 47 3438
rect 23 3392 47 3432
rect 33 3338 47 3392
rect 99 3432 113 3438
rect 2816 3438 2896 3452
rect 2816 3432 2830 3438
rect 99 3392 2830 3432
rect 99 3338 113 3392
rect 2816 3386 2830 3392
rect 2882 3432 2896 3438
rect 2882 3392 5928 3432
rect 2882 3386 2896 3392
rect 2816 3372 2896 3386
rect 33 3324 113 3338
rect -100 3258 5928 3272
rect -100 3206 1651 3258
rect 1703 3206 2087 3258
rect 2139 3206 3430 3258
rect 3482 3206 5928 3258
rect -100 3192 5928 3206
rect 1351 3078 1431 3092
rect 1351 3072 1365 3078
rect 1341 3032 1365 3072
rect 1351 3026 1365 3032
rect 1417 3072 1431 3078
rect 1417 3032 5928 3072
rect 1417 3026 1431 3032
rect 1351 3012 1431 3026
rect 779 2898 859 2912
rect 779 2892 793 2898
rect 769 2852 793 2892
rect 779 2846 793 2852
rect 845 2892 859 2898
rect 1065 2898 1145 2912
rect 1065 2892 1079 2898
rect 845 2852 1079 2892
rect 845 2846 859 2852
rect 779 2832 859 2846
rect 1065 2846 1079 2852
rect 1131 2892 1145 2898
rect 3216 2898 3296 2912
rect 3216 2892 3230 2898
rect 1131 2852 3230 2892
rect 1131 2846 1145 2852
rect 1065 2832 1145 2846
rect 3216 2846 3230 2852
rect 3282 2892 3296 2898
rect 3282 2852 5928 2892
rect 3282 2846 3296 2852
rect 3216 2832 3296 2846
rect -28 2332 52 2346
rect -28 2280 -14 2332
rect 38 2326 52 2332
rect 94 2332 174 2346
rect 94 2326 108 2332
rect 38 2286 108 2326
rect 38 2280 52 2286
rect -28 2266 52 2280
rect 94 2280 108 2286
rect 160 2326 174 2332
rect 840 2332 920 2346
rect 840 2326 854 2332
rect 160 2286 854 2326
rect 160 2280 174 2286
rect 94 2266 174 2280
rect 840 2280 854 2286
rect 906 2326 920 2332
rect 906 2286 5928 2326
rect 906 2280 920 2286
rect 840 2266 920 2280
rect 718 2152 798 2166
rect 718 2100 732 2152
rect 784 2146 798 2152
rect 1004 2152 1084 2166
rect 1004 2146 1018 2152
rect 784 2106 1018 2146
rect 784 2100 798 2106
rect 718 2086 798 2100
rect 1004 2100 1018 2106
rect 1070 2146 1084 2152
rect 1070 2106 5928 2146
rect 1070 2100 1084 2106
rect 1004 2086 1084 2100
rect -100 1972 5928 1986
rect -100 1920 2630 1972
rect 2682 1920 5928 1972
rect -100 1906 5928 1920
rect 1412 1792 1492 1806
rect 1412 1786 1426 1792
rect 1392 1746 1426 1786
rect 1412 1740 1426 1746
rect 1478 1786 1492 1792
rect 3016 1792 3096 1806
rect 3016 1786 3030 1792
rect 1478 1746 3030 1786
rect 1478 1740 1492 1746
rect 1412 1726 1492 1740
rect 3016 1740 3030 1746
rect 3082 1786 3096 1792
rect 3082 1746 5928 1786
rect 3082 1740 3096 1746
rect 3016 1726 3096 1740
rect 1576 1612 1656 1626
rect 1576 1560 1590 1612
rect 1642 1606 1656 1612
rect 2416 1612 2496 1626
rect 2416 1606 2430 1612
rect 1642 1566 2430 1606
rect 1642 1560 1656 1566
rect 1576 1546 1656 1560
rect 2416 1560 2430 1566
rect 2482 1606 2496 1612
rect 2482 1566 5928 1606
rect 2482 1560 2496 1566
rect 2416 1546 2496 1560
rect 1698 1432 1778 1446
rect 1698 1426 1712 1432
rect 1678 1386 1712 1426
rect 1698 1380 1712 1386
rect 1764 1426 1778 1432
rect 3216 1432 3296 1446
rect 3216 1426 3230 1432
rect 1764 1386 3230 1426
rect 1764 1380 1778 1386
rect 1698 1366 1778 1380
rect 3216 1380 3230 1386
rect 3282 1426 3296 1432
rect 3282 1386 5928 1426
rect 3282 1380 3296 1386
rect 3216 1366 3296 1380
rect 5516 1226 5636 1246
rect -100 1218 5928 1226
rect -100 1212 5544 1218
rect -100 1160 766 1212
rect 1006 1160 2630 1212
rect 2682 1160 5544 1212
rect -100 1154 5544 1160
rect 5608 1154 5928 1218
rect -100 1146 5928 1154
rect 5516 1126 5636 1146
rect 319 612 399 626
rect 319 606 333 612
rect 309 566 333 606
rect 319 560 333 566
rect 385 606 399 612
rect 385 566 5928 606
rect 385 560 399 566
rect 319 546 399 560
rect 33 432 113 446
rect 33 426 47 432
rect 23 386 47 426
rect 33 380 47 386
rect 99 426 113 432
rect 2816 432 2896 446
rect 2816 426 2830 432
rect 99 386 2830 426
rect 99 380 113 386
rect 33 366 113 380
rect 2816 380 2830 386
rect 2882 426 2896 432
rect 2882 386 5928 426
rect 2882 380 2896 386
rect 2816 366 2896 380
rect 94 -134 174 -120
rect 94 -140 108 -134
rect 74 -180 108 -140
rect 94 -186 108 -180
rect 160 -140 174 -134
rect 2416 -134 2496 -120
rect 2416 -140 2430 -134
rect 160 -180 2430 -140
rect 160 -186 174 -180
rect 94 -200 174 -186
rect 2416 -186 2430 -180
rect 2482 -140 2496 -134
rect 2482 -180 5928 -140
rect 2482 -186 2496 -180
rect 2416 -200 2496 -186
rect 380 -314 460 -300
rect 380 -320 394 -314
rect 360 -360 394 -320
rect 380 -366 394 -360
rect 446 -320 460 -314
rect 2616 -314 2696 -300
rect 2616 -320 2630 -314
rect 446 -360 2630 -320
rect 446 -366 460 -360
rect 380 -380 460 -366
rect 2616 -366 2630 -360
rect 2682 -320 2696 -314
rect 2682 -360 5928 -320
rect 2682 -366 2696 -360
rect 2616 -380 2696 -366
rect -100 -534 5928 -520
rect -100 -586 20 -534
rect 260 -586 5928 -534
rect -100 -600 5928 -586
<< via2 >>
rect 3884 4726 3948 4790
rect 5544 1154 5608 1218
<< metal3 >>
rect 3856 4790 3976 4818
rect 3856 4726 3884 4790
rect 3948 4726 3976 4790
rect 3856 4698 3976 4726
rect 5516 1218 5636 1246
rect 5516 1154 5544 1218
rect 5608 1154 5636 1218
rect 5516 1126 5636 1154
<< via3 >>
rect 3884 4726 3948 4790
<< metal4 >>
rect 3856 4790 3976 4818
rect 3856 4726 3884 4790
rect 3948 4726 3976 4790
rect 3856 1246 3976 4726
rect 3856 1126 4496 1246
use sky130_fd_pr__cap_mim_m3_1_7CPSX4  XCB
timestamp 0
transform 1 0 5042 0 1 1186
box -786 -640 786 640
use sky130_fd_pr__nfet_01v8_QZED9V  XM7B_1
timestamp 0
transform 1 0 73 0 1 73
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_PAEEMF  XMNB_1
timestamp 0
transform 1 0 359 0 1 115
box -73 -141 73 141
use sky130_fd_pr__pfet_01v8_XDSMGN  XMP2_1
timestamp 0
transform 1 0 729 0 1 5618
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_5LNRSB  XMPC_1
timestamp 0
transform 1 0 258 0 1 5576
box -294 -140 294 106
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPZ_1
timestamp 0
transform 1 0 73 0 1 7053
box -109 -182 109 148
use sky130_fd_pr__nfet_01v8_Q5NX5P  XSD_1
timestamp 0
transform 1 0 73 0 1 2557
box -73 -117 73 117
<< labels >>
flabel metal4 3896 1166 3936 1206 0 FreeSans 160 0 0 0 bt
flabel metal2 5848 3192 5928 3272 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 5848 -600 5928 -520 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 5848 2286 5928 2326 0 FreeSans 320 0 0 0 g
port 3 nsew
flabel metal2 5848 2106 5928 2146 0 FreeSans 320 0 0 0 d
port 4 nsew
flabel metal2 5848 3032 5928 3072 0 FreeSans 320 0 0 0 s
port 5 nsew
flabel metal2 5848 7328 5928 7368 0 FreeSans 320 0 0 0 ad2
port 6 nsew
flabel metal2 5848 386 5928 426 0 FreeSans 320 0 0 0 bn
port 7 nsew
flabel metal2 5848 566 5928 606 0 FreeSans 320 0 0 0 b2n
port 8 nsew
flabel metal2 5848 -180 5928 -140 0 FreeSans 320 0 0 0 m7
flabel metal2 5848 -360 5928 -320 0 FreeSans 320 0 0 0 bb
flabel metal2 5848 1746 5928 1786 0 FreeSans 320 0 0 0 z
flabel metal2 5848 1386 5928 1426 0 FreeSans 320 0 0 0 sg
flabel metal2 5848 4958 5928 4998 0 FreeSans 320 0 0 0 bt
<< properties >>
string hk_island 1.1999999999999997 3.999999999999998 11.28 18.989999999999995 10.565
string hk_ports vdd 16.159999999999997 vss -2.8000000000000003 g 11.53 d 10.629999999999999 s 15.259999999999996 ad2 36.74 bn 2.0300000000000002 b2n 2.93
string hk_s1 4.02 12.329999999999998 4.17 12.749999999999998
string hk_xb 29.64
<< end >>
