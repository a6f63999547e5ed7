magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1227 8988 1373 9008
rect 2156 8988 4756 9008
rect -1237 8821 7528 8988
rect -1460 4146 7528 8821
rect -1560 -2040 7528 4146
rect -1560 -2060 2324 -2040
<< dnwell >>
rect 320 1060 2176 4078
<< nwell >>
rect -200 6793 346 7561
rect -200 4998 1002 6126
rect 240 3872 2256 4158
rect 240 1266 526 3872
rect 1970 1266 2256 3872
rect 240 980 2256 1266
<< pwell >>
rect 526 1266 1970 3872
<< nmos >>
rect 804 2646 834 2730
rect 1090 2646 1120 2814
rect 1376 2646 1406 2730
rect 1662 2646 1692 2814
<< ndiff >>
rect 1032 2802 1090 2814
rect 746 2718 804 2730
rect 746 2658 758 2718
rect 792 2658 804 2718
rect 746 2646 804 2658
rect 834 2718 892 2730
rect 834 2658 846 2718
rect 880 2658 892 2718
rect 834 2646 892 2658
rect 1032 2658 1044 2802
rect 1078 2658 1090 2802
rect 1032 2646 1090 2658
rect 1120 2802 1178 2814
rect 1120 2658 1132 2802
rect 1166 2658 1178 2802
rect 1604 2802 1662 2814
rect 1120 2646 1178 2658
rect 1318 2718 1376 2730
rect 1318 2658 1330 2718
rect 1364 2658 1376 2718
rect 1318 2646 1376 2658
rect 1406 2718 1464 2730
rect 1406 2658 1418 2718
rect 1452 2658 1464 2718
rect 1406 2646 1464 2658
rect 1604 2658 1616 2802
rect 1650 2658 1662 2802
rect 1604 2646 1662 2658
rect 1692 2802 1750 2814
rect 1692 2658 1704 2802
rect 1738 2658 1750 2802
rect 1692 2646 1750 2658
<< ndiffc >>
rect 758 2658 792 2718
rect 846 2658 880 2718
rect 1044 2658 1078 2802
rect 1132 2658 1166 2802
rect 1330 2658 1364 2718
rect 1418 2658 1452 2718
rect 1616 2658 1650 2802
rect 1704 2658 1738 2802
<< psubdiff >>
rect -300 2846 -180 2886
rect -300 -723 -257 2846
rect -223 -680 -180 2846
rect 686 1383 1810 1426
rect 686 1349 726 1383
rect 1770 1349 1810 1383
rect 686 1306 1810 1349
rect -223 -723 1064 -680
rect -300 -757 -260 -723
rect 1024 -757 1064 -723
rect -300 -760 -257 -757
rect -223 -760 1064 -757
rect -300 -800 1064 -760
<< nsubdiff >>
rect -60 6930 206 6973
rect -60 6896 -20 6930
rect 166 6896 206 6930
rect -60 6853 206 6896
rect -60 5135 862 5178
rect -60 5101 -20 5135
rect 822 5101 862 5135
rect -60 5058 862 5101
rect 323 4032 2173 4075
rect 323 3998 483 4032
rect 2013 3998 2173 4032
rect 323 3955 2173 3998
rect 323 3915 443 3955
rect 323 1223 366 3915
rect 400 1223 443 3915
rect 2053 3915 2173 3955
rect 323 1183 443 1223
rect 2053 1223 2096 3915
rect 2130 1223 2173 3915
rect 2053 1183 2173 1223
rect 323 1140 2173 1183
rect 323 1106 483 1140
rect 2013 1106 2173 1140
rect 323 1063 2173 1106
<< psubdiffcont >>
rect -257 -723 -223 2846
rect 726 1349 1770 1383
rect -260 -757 1024 -723
rect -257 -760 -223 -757
<< nsubdiffcont >>
rect -20 6896 166 6930
rect -20 5101 822 5135
rect 483 3998 2013 4032
rect 366 1223 400 3915
rect 2096 1223 2130 3915
rect 483 1106 2013 1140
<< poly >>
rect 1072 2886 1138 2902
rect 1072 2852 1088 2886
rect 1122 2852 1138 2886
rect 1072 2836 1138 2852
rect 1644 2886 1710 2902
rect 1644 2852 1660 2886
rect 1694 2852 1710 2886
rect 1644 2836 1710 2852
rect 786 2802 852 2818
rect 1090 2814 1120 2836
rect 786 2768 802 2802
rect 836 2768 852 2802
rect 786 2752 852 2768
rect 804 2730 834 2752
rect 1358 2802 1424 2818
rect 1662 2814 1692 2836
rect 1358 2768 1374 2802
rect 1408 2768 1424 2802
rect 1358 2752 1424 2768
rect 1376 2730 1406 2752
rect 804 2620 834 2646
rect 1090 2620 1120 2646
rect 1376 2620 1406 2646
rect 1662 2620 1692 2646
<< polycont >>
rect 1088 2852 1122 2886
rect 1660 2852 1694 2886
rect 802 2768 836 2802
rect 1374 2768 1408 2802
<< locali >>
rect -40 6930 186 6947
rect -40 6896 -20 6930
rect 166 6896 186 6930
rect -40 6879 186 6896
rect -40 5135 842 5152
rect -40 5101 -20 5135
rect 822 5101 842 5135
rect -40 5084 842 5101
rect 349 4032 2147 4049
rect 349 3998 483 4032
rect 2013 3998 2147 4032
rect 349 3981 2147 3998
rect 349 3915 417 3981
rect -274 2846 -206 2866
rect -274 -706 -257 2846
rect -280 -723 -257 -706
rect -223 -706 -206 2846
rect 349 1223 366 3915
rect 400 2808 417 3915
rect 2079 3915 2147 3981
rect 1072 2852 1088 2886
rect 1122 2852 1138 2886
rect 1644 2852 1660 2886
rect 1694 2852 1710 2886
rect 400 2576 706 2808
rect 1044 2802 1078 2818
rect 786 2768 802 2802
rect 836 2768 852 2802
rect 758 2718 792 2734
rect 758 2642 792 2658
rect 846 2718 880 2734
rect 846 2642 880 2658
rect 1044 2642 1078 2658
rect 1132 2802 1166 2818
rect 1616 2802 1650 2818
rect 1358 2768 1374 2802
rect 1408 2768 1424 2802
rect 1132 2642 1166 2658
rect 1330 2718 1364 2734
rect 1330 2642 1364 2658
rect 1418 2718 1452 2734
rect 1418 2642 1452 2658
rect 1616 2642 1650 2658
rect 1704 2802 1738 2818
rect 1704 2642 1738 2658
rect 400 1986 806 2576
rect 400 1223 417 1986
rect 706 1383 1790 1400
rect 706 1349 726 1383
rect 1770 1349 1790 1383
rect 706 1332 1790 1349
rect 349 1157 417 1223
rect 2079 1223 2096 3915
rect 2130 1223 2147 3915
rect 2079 1157 2147 1223
rect 349 1140 2147 1157
rect 349 1106 483 1140
rect 2013 1106 2147 1140
rect 349 1089 2147 1106
rect -223 -723 1044 -706
rect -280 -757 -260 -723
rect 1024 -757 1044 -723
rect -280 -760 -257 -757
rect -223 -760 1044 -757
rect -280 -774 1044 -760
rect -274 -780 -206 -774
<< viali >>
rect -20 6896 166 6930
rect -20 5101 822 5135
rect 483 3998 2013 4032
rect -257 -723 -223 2846
rect 366 1223 400 3915
rect 1088 2852 1122 2886
rect 1660 2852 1694 2886
rect 802 2768 836 2802
rect 758 2658 792 2718
rect 846 2658 880 2718
rect 1044 2658 1078 2802
rect 1132 2658 1166 2802
rect 1374 2768 1408 2802
rect 1330 2658 1364 2718
rect 1418 2658 1452 2718
rect 1616 2658 1650 2802
rect 1704 2658 1738 2802
rect 726 1349 1770 1383
rect 2096 1223 2130 3915
rect 483 1106 2013 1140
rect -260 -757 1024 -723
rect -257 -760 -223 -757
<< metal1 >>
rect 33 7734 113 7748
rect 33 7682 47 7734
rect 99 7682 113 7734
rect 33 7668 113 7682
rect 3416 7734 3496 7748
rect 3416 7682 3430 7734
rect 3482 7682 3496 7734
rect 43 7538 103 7668
rect 6 6953 52 7293
rect 94 7173 140 7293
rect 94 7159 174 7173
rect 94 7107 108 7159
rect 160 7107 174 7159
rect 94 7093 174 7107
rect 3016 7159 3096 7173
rect 3016 7107 3030 7159
rect 3082 7107 3096 7159
rect -40 6939 186 6953
rect -40 6930 20 6939
rect 146 6930 186 6939
rect -40 6896 -20 6930
rect 166 6896 186 6930
rect -40 6887 20 6896
rect 146 6887 186 6896
rect -40 6873 186 6887
rect 689 6479 769 6493
rect 689 6427 703 6479
rect 755 6427 769 6479
rect 689 6413 769 6427
rect 3016 6479 3096 7107
rect 3016 6427 3030 6479
rect 3082 6427 3096 6479
rect 218 6299 298 6313
rect 218 6273 232 6299
rect 62 6247 232 6273
rect 284 6273 298 6299
rect 284 6247 454 6273
rect 62 6019 454 6247
rect 699 6103 759 6413
rect 6 5738 52 5858
rect -28 5724 52 5738
rect -28 5672 -14 5724
rect 38 5672 52 5724
rect -28 5658 52 5672
rect 464 5158 510 5858
rect 662 5158 708 5858
rect 750 5558 796 5858
rect 750 5544 830 5558
rect 750 5492 764 5544
rect 816 5492 830 5544
rect 750 5478 830 5492
rect -40 5144 842 5158
rect -40 5135 20 5144
rect 260 5135 842 5144
rect -40 5101 -20 5135
rect 822 5101 842 5135
rect -40 5092 20 5101
rect 260 5092 842 5101
rect -40 5078 842 5092
rect 343 4032 2153 4055
rect 343 3998 483 4032
rect 2013 3998 2153 4032
rect 343 3975 2153 3998
rect 343 3915 423 3975
rect 33 3798 113 3896
rect 33 3746 47 3798
rect 99 3746 113 3798
rect 33 3732 113 3746
rect 43 2966 103 3732
rect -280 2846 -200 2866
rect -280 -723 -257 2846
rect -223 -700 -200 2846
rect 6 2526 52 2646
rect -28 2512 52 2526
rect -28 2460 -14 2512
rect 38 2460 52 2512
rect -28 2446 52 2460
rect 94 2526 140 2646
rect 94 2512 174 2526
rect 94 2460 108 2512
rect 160 2460 174 2512
rect 94 2446 174 2460
rect 343 1223 366 3915
rect 400 1223 423 3915
rect 2073 3915 2153 3975
rect 1637 3618 1717 3632
rect 1637 3566 1651 3618
rect 1703 3566 1717 3618
rect 1637 3552 1717 3566
rect 2073 3618 2096 3915
rect 2130 3618 2153 3915
rect 2073 3566 2087 3618
rect 2139 3566 2153 3618
rect 1351 3438 1431 3452
rect 1351 3386 1365 3438
rect 1417 3386 1431 3438
rect 1351 3372 1431 3386
rect 1065 3258 1145 3272
rect 1065 3206 1079 3258
rect 1131 3206 1145 3258
rect 1065 3192 1145 3206
rect 779 3078 859 3092
rect 779 3026 793 3078
rect 845 3026 859 3078
rect 779 3012 859 3026
rect 789 2802 849 3012
rect 1075 2886 1135 3192
rect 1075 2882 1088 2886
rect 1076 2852 1088 2882
rect 1122 2882 1135 2886
rect 1122 2852 1134 2882
rect 1076 2846 1134 2852
rect 789 2798 802 2802
rect 790 2768 802 2798
rect 836 2798 849 2802
rect 1038 2802 1084 2814
rect 836 2768 848 2798
rect 790 2762 848 2768
rect 752 2718 798 2730
rect 752 2658 758 2718
rect 792 2658 798 2718
rect 752 2526 798 2658
rect 718 2512 798 2526
rect 718 2460 732 2512
rect 784 2460 798 2512
rect 718 2446 798 2460
rect 840 2718 886 2730
rect 840 2658 846 2718
rect 880 2658 886 2718
rect 840 2346 886 2658
rect 1038 2658 1044 2802
rect 1078 2658 1084 2802
rect 1038 2346 1084 2658
rect 840 2332 920 2346
rect 840 2280 854 2332
rect 906 2280 920 2332
rect 840 2266 920 2280
rect 1004 2332 1084 2346
rect 1004 2280 1018 2332
rect 1070 2280 1084 2332
rect 1004 2266 1084 2280
rect 1126 2802 1172 2814
rect 1126 2658 1132 2802
rect 1166 2658 1172 2802
rect 1361 2802 1421 3372
rect 1647 2886 1707 3552
rect 1647 2882 1660 2886
rect 1648 2852 1660 2882
rect 1694 2882 1707 2886
rect 1694 2852 1706 2882
rect 1648 2846 1706 2852
rect 1361 2798 1374 2802
rect 1362 2768 1374 2798
rect 1408 2798 1421 2802
rect 1610 2802 1656 2814
rect 1408 2768 1420 2798
rect 1362 2762 1420 2768
rect 1126 1406 1172 2658
rect 1324 2718 1370 2730
rect 1324 2658 1330 2718
rect 1364 2658 1370 2718
rect 1324 1406 1370 2658
rect 1412 2718 1458 2730
rect 1412 2658 1418 2718
rect 1452 2658 1458 2718
rect 1412 1986 1458 2658
rect 1610 2658 1616 2802
rect 1650 2658 1656 2802
rect 1412 1972 1492 1986
rect 1412 1920 1426 1972
rect 1478 1920 1492 1972
rect 1412 1906 1492 1920
rect 1610 1806 1656 2658
rect 1576 1792 1656 1806
rect 1576 1740 1590 1792
rect 1642 1740 1656 1792
rect 1576 1726 1656 1740
rect 1698 2802 1744 2814
rect 1698 2658 1704 2802
rect 1738 2658 1744 2802
rect 1698 1626 1744 2658
rect 2073 2512 2096 3566
rect 2130 2512 2153 3566
rect 2073 2460 2087 2512
rect 2139 2460 2153 2512
rect 1698 1612 1778 1626
rect 1698 1560 1712 1612
rect 1764 1560 1778 1612
rect 1698 1546 1778 1560
rect 706 1392 1790 1406
rect 706 1383 766 1392
rect 1006 1383 1790 1392
rect 706 1349 726 1383
rect 1770 1349 1790 1383
rect 706 1340 766 1349
rect 1006 1340 1790 1349
rect 706 1326 1790 1340
rect 343 1163 423 1223
rect 2073 1223 2096 2460
rect 2130 1223 2153 2460
rect 2816 3798 2896 3812
rect 2816 3746 2830 3798
rect 2882 3746 2896 3798
rect 2073 1163 2153 1223
rect 343 1140 2153 1163
rect 343 1106 483 1140
rect 2013 1106 2153 1140
rect 343 1083 2153 1106
rect 2416 1792 2496 1806
rect 2416 1740 2430 1792
rect 2482 1740 2496 1792
rect 891 792 971 806
rect 891 740 905 792
rect 957 740 971 792
rect 891 726 971 740
rect 319 612 399 626
rect 319 560 333 612
rect 385 560 399 612
rect 319 546 399 560
rect 605 612 685 626
rect 605 560 619 612
rect 671 560 685 612
rect 605 546 685 560
rect 33 432 113 446
rect 33 380 47 432
rect 99 380 113 432
rect 33 366 113 380
rect 43 152 103 366
rect 329 236 389 546
rect 615 236 675 546
rect 901 236 961 726
rect 6 -300 52 0
rect 94 -120 140 0
rect 94 -134 174 -120
rect 94 -186 108 -134
rect 160 -186 174 -134
rect 94 -200 174 -186
rect -28 -314 52 -300
rect -28 -366 -14 -314
rect 38 -366 52 -314
rect -28 -380 52 -366
rect 292 -700 338 0
rect 380 -300 426 0
rect 380 -314 460 -300
rect 380 -366 394 -314
rect 446 -366 460 -314
rect 380 -380 460 -366
rect 578 -700 624 0
rect 666 -480 712 0
rect 666 -494 746 -480
rect 666 -546 680 -494
rect 732 -546 746 -494
rect 666 -560 746 -546
rect 864 -700 910 0
rect 952 -480 998 0
rect 2416 -134 2496 1740
rect 2416 -186 2430 -134
rect 2482 -186 2496 -134
rect 2416 -200 2496 -186
rect 2616 1392 2696 1406
rect 2616 1340 2630 1392
rect 2682 1340 2696 1392
rect 952 -494 1032 -480
rect 952 -546 966 -494
rect 1018 -546 1032 -494
rect 952 -560 1032 -546
rect 2616 -494 2696 1340
rect 2816 432 2896 3746
rect 3016 1972 3096 6427
rect 3016 1920 3030 1972
rect 3082 1920 3096 1972
rect 3016 1906 3096 1920
rect 3216 6299 3296 6313
rect 3216 6247 3230 6299
rect 3282 6247 3296 6299
rect 3216 5544 3296 6247
rect 3216 5492 3230 5544
rect 3282 5492 3296 5544
rect 3216 3078 3296 5492
rect 3416 3438 3496 7682
rect 3616 6939 3696 6953
rect 3616 6887 3630 6939
rect 3682 6887 3696 6939
rect 3616 5724 3696 6887
rect 3616 5672 3630 5724
rect 3682 5672 3696 5724
rect 3616 3618 3696 5672
rect 3816 5364 3896 5378
rect 3816 5312 3830 5364
rect 3882 5312 3896 5364
rect 3816 5144 3896 5312
rect 3816 5092 3830 5144
rect 3882 5092 3896 5144
rect 3816 5078 3896 5092
rect 3616 3566 3630 3618
rect 3682 3566 3696 3618
rect 3616 3552 3696 3566
rect 3416 3386 3430 3438
rect 3482 3386 3496 3438
rect 3416 3372 3496 3386
rect 3216 3026 3230 3078
rect 3282 3026 3296 3078
rect 3216 1612 3296 3026
rect 3216 1560 3230 1612
rect 3282 1560 3296 1612
rect 3216 1546 3296 1560
rect 4076 2812 4156 2826
rect 4076 2760 4090 2812
rect 4142 2760 4156 2812
rect 4076 1082 4156 2760
rect 4076 1030 4090 1082
rect 4142 1030 4156 1082
rect 4076 1016 4156 1030
rect 2816 380 2830 432
rect 2882 380 2896 432
rect 2816 366 2896 380
rect 2616 -546 2630 -494
rect 2682 -546 2696 -494
rect 2616 -560 2696 -546
rect -223 -714 1044 -700
rect -223 -723 20 -714
rect 260 -723 1044 -714
rect -280 -757 -260 -723
rect 1024 -757 1044 -723
rect -280 -760 -257 -757
rect -223 -760 20 -757
rect -280 -766 20 -760
rect 260 -766 1044 -757
rect -280 -780 1044 -766
<< via1 >>
rect 47 7682 99 7734
rect 3430 7682 3482 7734
rect 108 7107 160 7159
rect 3030 7107 3082 7159
rect 20 6930 146 6939
rect 20 6896 146 6930
rect 20 6887 146 6896
rect 703 6427 755 6479
rect 3030 6427 3082 6479
rect 232 6247 284 6299
rect -14 5672 38 5724
rect 764 5492 816 5544
rect 20 5135 260 5144
rect 20 5101 260 5135
rect 20 5092 260 5101
rect 47 3746 99 3798
rect -14 2460 38 2512
rect 108 2460 160 2512
rect 1651 3566 1703 3618
rect 2087 3566 2096 3618
rect 2096 3566 2130 3618
rect 2130 3566 2139 3618
rect 1365 3386 1417 3438
rect 1079 3206 1131 3258
rect 793 3026 845 3078
rect 732 2460 784 2512
rect 854 2280 906 2332
rect 1018 2280 1070 2332
rect 1426 1920 1478 1972
rect 1590 1740 1642 1792
rect 2087 2460 2096 2512
rect 2096 2460 2130 2512
rect 2130 2460 2139 2512
rect 1712 1560 1764 1612
rect 766 1383 1006 1392
rect 766 1349 1006 1383
rect 766 1340 1006 1349
rect 2830 3746 2882 3798
rect 2430 1740 2482 1792
rect 905 740 957 792
rect 333 560 385 612
rect 619 560 671 612
rect 47 380 99 432
rect 108 -186 160 -134
rect -14 -366 38 -314
rect 394 -366 446 -314
rect 680 -546 732 -494
rect 2430 -186 2482 -134
rect 2630 1340 2682 1392
rect 966 -546 1018 -494
rect 3030 1920 3082 1972
rect 3230 6247 3282 6299
rect 3230 5492 3282 5544
rect 3630 6887 3682 6939
rect 3630 5672 3682 5724
rect 3830 5312 3882 5364
rect 3830 5092 3882 5144
rect 3630 3566 3682 3618
rect 3430 3386 3482 3438
rect 3230 3026 3282 3078
rect 3230 1560 3282 1612
rect 4090 2760 4142 2812
rect 4090 1030 4142 1082
rect 2830 380 2882 432
rect 2630 -546 2682 -494
rect 20 -723 260 -714
rect 20 -757 260 -723
rect 20 -766 260 -757
<< metal2 >>
rect 33 7734 113 7748
rect 33 7728 47 7734
rect 23 7688 47 7728
rect 33 7682 47 7688
rect 99 7728 113 7734
rect 3416 7734 3496 7748
rect 3416 7728 3430 7734
rect 99 7688 3430 7728
rect 99 7682 113 7688
rect 33 7668 113 7682
rect 3416 7682 3430 7688
rect 3482 7728 3496 7734
rect 3482 7688 6268 7728
rect 3482 7682 3496 7688
rect 3416 7668 3496 7682
rect 94 7159 174 7173
rect 94 7153 108 7159
rect 74 7113 108 7153
rect 94 7107 108 7113
rect 160 7153 174 7159
rect 3016 7159 3096 7173
rect 3016 7153 3030 7159
rect 160 7113 3030 7153
rect 160 7107 174 7113
rect 94 7093 174 7107
rect 3016 7107 3030 7113
rect 3082 7153 3096 7159
rect 3082 7113 6268 7153
rect 3082 7107 3096 7113
rect 3016 7093 3096 7107
rect -100 6939 6268 6953
rect -100 6887 20 6939
rect 146 6887 3630 6939
rect 3682 6887 6268 6939
rect -100 6873 6268 6887
rect 689 6479 769 6493
rect 689 6473 703 6479
rect 679 6433 703 6473
rect 689 6427 703 6433
rect 755 6473 769 6479
rect 3016 6479 3096 6493
rect 3016 6473 3030 6479
rect 755 6433 3030 6473
rect 755 6427 769 6433
rect 689 6413 769 6427
rect 3016 6427 3030 6433
rect 3082 6473 3096 6479
rect 3082 6433 6268 6473
rect 3082 6427 3096 6433
rect 3016 6413 3096 6427
rect 218 6299 298 6313
rect 218 6293 232 6299
rect 42 6253 232 6293
rect 218 6247 232 6253
rect 284 6293 298 6299
rect 3216 6299 3296 6313
rect 3216 6293 3230 6299
rect 284 6253 3230 6293
rect 284 6247 298 6253
rect 218 6233 298 6247
rect 3216 6247 3230 6253
rect 3282 6293 3296 6299
rect 3282 6253 6268 6293
rect 3282 6247 3296 6253
rect 3216 6233 3296 6247
rect -100 5724 6268 5738
rect -100 5672 -14 5724
rect 38 5672 3630 5724
rect 3682 5672 6268 5724
rect -100 5658 6268 5672
rect 750 5544 830 5558
rect 750 5538 764 5544
rect 730 5498 764 5538
rect 750 5492 764 5498
rect 816 5538 830 5544
rect 3216 5544 3296 5558
rect 3216 5538 3230 5544
rect 816 5498 3230 5538
rect 816 5492 830 5498
rect 750 5478 830 5492
rect 3216 5492 3230 5498
rect 3282 5538 3296 5544
rect 3282 5498 6268 5538
rect 3282 5492 3296 5498
rect 3216 5478 3296 5492
rect -100 5364 6268 5378
rect -100 5312 3830 5364
rect 3882 5312 6268 5364
rect -100 5298 6268 5312
rect 4056 5158 4176 5178
rect -100 5150 6268 5158
rect -100 5144 4084 5150
rect -100 5092 20 5144
rect 260 5092 3830 5144
rect 3882 5092 4084 5144
rect -100 5086 4084 5092
rect 4148 5086 6268 5150
rect -100 5078 6268 5086
rect 4056 5058 4176 5078
rect 33 3798 113 3812
rect 33 3792 47 3798
rect 23 3752 47 3792
rect 33 3746 47 3752
rect 99 3792 113 3798
rect 2816 3798 2896 3812
rect 2816 3792 2830 3798
rect 99 3752 2830 3792
rect 99 3746 113 3752
rect 33 3732 113 3746
rect 2816 3746 2830 3752
rect 2882 3792 2896 3798
rect 2882 3752 6268 3792
rect 2882 3746 2896 3752
rect 2816 3732 2896 3746
rect -100 3618 6268 3632
rect -100 3566 1651 3618
rect 1703 3566 2087 3618
rect 2139 3566 3630 3618
rect 3682 3566 6268 3618
rect -100 3552 6268 3566
rect 1351 3438 1431 3452
rect 1351 3432 1365 3438
rect 1341 3392 1365 3432
rect 1351 3386 1365 3392
rect 1417 3432 1431 3438
rect 3416 3438 3496 3452
rect 3416 3432 3430 3438
rect 1417 3392 3430 3432
rect 1417 3386 1431 3392
rect 1351 3372 1431 3386
rect 3416 3386 3430 3392
rect 3482 3432 3496 3438
rect 3482 3392 6268 3432
rect 3482 3386 3496 3392
rect 3416 3372 3496 3386
rect 1065 3258 1145 3272
rect 1065 3252 1079 3258
rect 1055 3212 1079 3252
rect 1065 3206 1079 3212
rect 1131 3252 1145 3258
rect 1131 3212 6268 3252
rect 1131 3206 1145 3212
rect 1065 3192 1145 3206
rect 779 3078 859 3092
rect 779 3072 793 3078
rect 769 3032 793 3072
rect 779 3026 793 3032
rect 845 3072 859 3078
rect 3216 3078 3296 3092
rect 3216 3072 3230 3078
rect 845 3032 3230 3072
rect 845 3026 859 3032
rect 779 3012 859 3026
rect 3216 3026 3230 3032
rect 3282 3072 3296 3078
rect 3282 3032 6268 3072
rect 3282 3026 3296 3032
rect 3216 3012 3296 3026
rect 4056 2818 4176 2846
rect 4056 2754 4084 2818
rect 4148 2754 4176 2818
rect 4056 2726 4176 2754
rect 838 2648 6080 2670
rect 838 2592 910 2648
rect 966 2592 1510 2648
rect 1566 2592 2110 2648
rect 2166 2592 2710 2648
rect 2766 2592 3310 2648
rect 3366 2592 3910 2648
rect 3966 2592 4510 2648
rect 4566 2592 5110 2648
rect 5166 2592 5710 2648
rect 5766 2592 6080 2648
rect -28 2512 52 2526
rect -28 2460 -14 2512
rect 38 2506 52 2512
rect 94 2512 174 2526
rect 94 2506 108 2512
rect 38 2466 108 2506
rect 38 2460 52 2466
rect -28 2446 52 2460
rect 94 2460 108 2466
rect 160 2506 174 2512
rect 718 2514 798 2526
rect 718 2506 730 2514
rect 160 2466 730 2506
rect 160 2460 174 2466
rect 94 2446 174 2460
rect 718 2458 730 2466
rect 786 2458 798 2514
rect 718 2446 798 2458
rect 838 2512 6080 2592
rect 838 2460 2087 2512
rect 2139 2460 6080 2512
rect 838 2386 6080 2460
rect 6148 2514 6268 2526
rect 6148 2458 6180 2514
rect 6236 2458 6268 2514
rect 6148 2446 6268 2458
rect 840 2332 920 2346
rect 840 2326 854 2332
rect -100 2286 854 2326
rect 840 2280 854 2286
rect 906 2326 920 2332
rect 1004 2332 1084 2346
rect 1004 2326 1018 2332
rect 906 2286 1018 2326
rect 906 2280 920 2286
rect 840 2266 920 2280
rect 1004 2280 1018 2286
rect 1070 2326 1084 2332
rect 1070 2286 6268 2326
rect 1070 2280 1084 2286
rect 1004 2266 1084 2280
rect 1412 1972 1492 1986
rect 1412 1966 1426 1972
rect 1392 1926 1426 1966
rect 1412 1920 1426 1926
rect 1478 1966 1492 1972
rect 3016 1972 3096 1986
rect 3016 1966 3030 1972
rect 1478 1926 3030 1966
rect 1478 1920 1492 1926
rect 1412 1906 1492 1920
rect 3016 1920 3030 1926
rect 3082 1966 3096 1972
rect 3082 1926 6268 1966
rect 3082 1920 3096 1926
rect 3016 1906 3096 1920
rect 1576 1792 1656 1806
rect 1576 1740 1590 1792
rect 1642 1786 1656 1792
rect 2416 1792 2496 1806
rect 2416 1786 2430 1792
rect 1642 1746 2430 1786
rect 1642 1740 1656 1746
rect 1576 1726 1656 1740
rect 2416 1740 2430 1746
rect 2482 1786 2496 1792
rect 2482 1746 6268 1786
rect 2482 1740 2496 1746
rect 2416 1726 2496 1740
rect 1698 1612 1778 1626
rect 1698 1606 1712 1612
rect 1678 1566 1712 1606
rect 1698 1560 1712 1566
rect 1764 1606 1778 1612
rect 3216 1612 3296 1626
rect 3216 1606 3230 1612
rect 1764 1566 3230 1606
rect 1764 1560 1778 1566
rect 1698 1546 1778 1560
rect 3216 1560 3230 1566
rect 3282 1606 3296 1612
rect 3282 1566 6268 1606
rect 3282 1560 3296 1566
rect 3216 1546 3296 1560
rect 5716 1406 5836 1426
rect -100 1398 6268 1406
rect -100 1392 5744 1398
rect -100 1340 766 1392
rect 1006 1340 2630 1392
rect 2682 1340 5744 1392
rect -100 1334 5744 1340
rect 5808 1334 6268 1398
rect -100 1326 6268 1334
rect 5716 1306 5836 1326
rect 4056 1088 4176 1116
rect 4056 1024 4084 1088
rect 4148 1024 4176 1088
rect 4056 996 4176 1024
rect 891 792 971 806
rect 891 786 905 792
rect 881 746 905 786
rect 891 740 905 746
rect 957 786 971 792
rect 957 746 6268 786
rect 957 740 971 746
rect 891 726 971 740
rect 319 612 399 626
rect 319 606 333 612
rect 309 566 333 606
rect 319 560 333 566
rect 385 606 399 612
rect 605 612 685 626
rect 605 606 619 612
rect 385 566 619 606
rect 385 560 399 566
rect 319 546 399 560
rect 605 560 619 566
rect 671 606 685 612
rect 671 566 6268 606
rect 671 560 685 566
rect 605 546 685 560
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
rect 2882 386 6268 426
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
rect 2482 -180 6268 -140
rect 2482 -186 2496 -180
rect 2416 -200 2496 -186
rect -28 -314 52 -300
rect -28 -366 -14 -314
rect 38 -320 52 -314
rect 380 -314 460 -300
rect 380 -320 394 -314
rect 38 -360 394 -320
rect 38 -366 52 -360
rect -28 -380 52 -366
rect 380 -366 394 -360
rect 446 -320 460 -314
rect 446 -360 6268 -320
rect 446 -366 460 -360
rect 380 -380 460 -366
rect 666 -494 746 -480
rect 666 -500 680 -494
rect 646 -540 680 -500
rect 666 -546 680 -540
rect 732 -500 746 -494
rect 952 -494 1032 -480
rect 952 -500 966 -494
rect 732 -540 966 -500
rect 732 -546 746 -540
rect 666 -560 746 -546
rect 952 -546 966 -540
rect 1018 -500 1032 -494
rect 2616 -494 2696 -480
rect 2616 -500 2630 -494
rect 1018 -540 2630 -500
rect 1018 -546 1032 -540
rect 952 -560 1032 -546
rect 2616 -546 2630 -540
rect 2682 -500 2696 -494
rect 2682 -540 6268 -500
rect 2682 -546 2696 -540
rect 2616 -560 2696 -546
rect -100 -714 6268 -700
rect -100 -766 20 -714
rect 260 -766 6268 -714
rect -100 -780 6268 -766
<< via2 >>
rect 4084 5086 4148 5150
rect 4084 2812 4148 2818
rect 4084 2760 4090 2812
rect 4090 2760 4142 2812
rect 4142 2760 4148 2812
rect 4084 2754 4148 2760
rect 910 2592 966 2648
rect 1510 2592 1566 2648
rect 2110 2592 2166 2648
rect 2710 2592 2766 2648
rect 3310 2592 3366 2648
rect 3910 2592 3966 2648
rect 4510 2592 4566 2648
rect 5110 2592 5166 2648
rect 5710 2592 5766 2648
rect 730 2512 786 2514
rect 730 2460 732 2512
rect 732 2460 784 2512
rect 784 2460 786 2512
rect 730 2458 786 2460
rect 6180 2458 6236 2514
rect 5744 1334 5808 1398
rect 4084 1082 4148 1088
rect 4084 1030 4090 1082
rect 4090 1030 4142 1082
rect 4142 1030 4148 1082
rect 4084 1024 4148 1030
<< metal3 >>
rect 4056 5150 4176 5178
rect 4056 5086 4084 5150
rect 4148 5086 4176 5150
rect 4056 5058 4176 5086
rect 4056 2818 4176 2846
rect 4056 2754 4084 2818
rect 4148 2754 4176 2818
rect 4056 2726 4176 2754
rect 584 2652 6238 2660
rect 584 2648 6116 2652
rect 584 2592 910 2648
rect 966 2592 1510 2648
rect 1566 2592 2110 2648
rect 2166 2592 2710 2648
rect 2766 2592 3310 2648
rect 3366 2592 3910 2648
rect 3966 2592 4510 2648
rect 4566 2592 5110 2648
rect 5166 2592 5710 2648
rect 5766 2592 6116 2648
rect 584 2588 6116 2592
rect 6180 2588 6238 2652
rect 584 2580 6238 2588
rect 584 2392 664 2580
rect 724 2514 6242 2520
rect 724 2458 730 2514
rect 786 2458 6180 2514
rect 6236 2458 6242 2514
rect 724 2452 6242 2458
rect 584 2312 6238 2392
rect 5716 1398 5836 1426
rect 5716 1334 5744 1398
rect 5808 1334 5836 1398
rect 5716 1306 5836 1334
rect 4056 1088 4176 1116
rect 4056 1024 4084 1088
rect 4148 1024 4176 1088
rect 4056 996 4176 1024
<< via3 >>
rect 4084 5086 4148 5150
rect 4084 2754 4148 2818
rect 6116 2588 6180 2652
rect 4084 1024 4148 1088
<< metal4 >>
rect 4056 5150 4176 5178
rect 4056 5086 4084 5150
rect 4148 5086 4176 5150
rect 4056 2818 4176 5086
rect 4056 2754 4084 2818
rect 4148 2754 4176 2818
rect 4056 2726 4176 2754
rect 6108 2652 6188 2660
rect 6108 2588 6116 2652
rect 6180 2588 6188 2652
rect 4056 1088 4696 1116
rect 4056 1024 4084 1088
rect 4148 1024 4696 1088
rect 4056 996 4696 1024
rect 6108 666 6188 2588
use sky130_fd_pr__cap_mim_m3_1_7CPSX4  XCB
timestamp 0
transform 1 0 5242 0 1 1366
box -786 -640 786 640
use sky130_fd_pr__nfet_01v8_QZED9V  XM7B_1
timestamp 0
transform 1 0 73 0 1 73
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_PAEEMF  XM7C_1
timestamp 0
transform 1 0 359 0 1 115
box -73 -141 73 141
use sky130_fd_pr__nfet_01v8_PAEEMF  XMNB2_1
timestamp 0
transform 1 0 931 0 1 115
box -73 -141 73 141
use sky130_fd_pr__nfet_01v8_PAEEMF  XMNB_1
timestamp 0
transform 1 0 645 0 1 115
box -73 -141 73 141
use sky130_fd_pr__pfet_01v8_XDSMGN  XMP2_1
timestamp 0
transform 1 0 729 0 1 5978
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_5LNRSB  XMPC_1
timestamp 0
transform 1 0 258 0 1 5936
box -294 -140 294 106
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPZ_1
timestamp 0
transform 1 0 73 0 1 7413
box -109 -182 109 148
use sky130_fd_pr__nfet_01v8_DPMXSW  XSD_1
timestamp 0
transform 1 0 73 0 1 2803
box -73 -183 73 183
<< labels >>
flabel metal4 4096 1036 4136 1076 0 FreeSans 160 0 0 0 bt
flabel metal2 6188 3552 6268 3632 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 6188 -780 6268 -700 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 6188 2466 6268 2506 0 FreeSans 320 0 0 0 g
port 3 nsew
flabel metal2 6188 2286 6268 2326 0 FreeSans 320 0 0 0 d
port 4 nsew
flabel metal2 6188 3212 6268 3252 0 FreeSans 320 0 0 0 s
port 5 nsew
flabel metal2 6188 566 6268 606 0 FreeSans 320 0 0 0 ad1
port 6 nsew
flabel metal2 6188 3392 6268 3432 0 FreeSans 320 0 0 0 ad2
port 7 nsew
flabel metal2 6188 386 6268 426 0 FreeSans 320 0 0 0 bn
port 8 nsew
flabel metal2 6188 746 6268 786 0 FreeSans 320 0 0 0 b2n
port 9 nsew
flabel metal2 6188 -180 6268 -140 0 FreeSans 320 0 0 0 m7
flabel metal2 6188 -360 6268 -320 0 FreeSans 320 0 0 0 m7b
flabel metal2 6188 -540 6268 -500 0 FreeSans 320 0 0 0 bb
flabel metal2 6188 1926 6268 1966 0 FreeSans 320 0 0 0 z
flabel metal2 6188 1566 6268 1606 0 FreeSans 320 0 0 0 sg
flabel metal2 6188 5318 6268 5358 0 FreeSans 320 0 0 0 bt
<< properties >>
string hk_island 1.1999999999999997 4.899999999999998 11.28 20.789999999999996 10.565
string hk_ports vdd 17.959999999999997 vss -3.7 g 12.43 d 11.53 s 16.159999999999997 ad1 2.93 ad2 17.059999999999995 bn 2.0300000000000002 b2n 3.83
string hk_s1 4.02 13.229999999999999 4.17 13.649999999999999
string hk_xb 31.34
<< end >>
