magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1620 5196 9612 5436
rect -1620 -1820 9792 5196
rect -1620 -2060 9612 -1820
<< psubdiff >>
rect -360 4136 8352 4176
rect -360 4133 -317 4136
rect -283 4133 8275 4136
rect 8309 4133 8352 4136
rect -360 4099 -320 4133
rect 8312 4099 8352 4133
rect -360 -723 -317 4099
rect -283 4056 8275 4099
rect -283 -680 -240 4056
rect 8232 -680 8275 4056
rect -283 -723 8275 -680
rect 8309 -723 8352 4099
rect -360 -757 -320 -723
rect 8312 -757 8352 -723
rect -360 -760 -317 -757
rect -283 -760 8275 -757
rect 8309 -760 8352 -757
rect -360 -800 8352 -760
<< psubdiffcont >>
rect -317 4133 -283 4136
rect 8275 4133 8309 4136
rect -320 4099 8312 4133
rect -317 -723 -283 4099
rect 8275 -723 8309 4099
rect -320 -757 8312 -723
rect -317 -760 -283 -757
rect 8275 -760 8309 -757
<< locali >>
rect -334 4150 -266 4156
rect 8258 4150 8326 4156
rect -340 4136 8332 4150
rect -340 4133 -317 4136
rect -283 4133 8275 4136
rect 8309 4133 8332 4136
rect -340 4099 -320 4133
rect 8312 4099 8332 4133
rect -340 4082 -317 4099
rect -334 -706 -317 4082
rect -340 -723 -317 -706
rect -283 4082 8275 4099
rect -283 -706 -266 4082
rect 8258 -706 8275 4082
rect -283 -723 8275 -706
rect 8309 4082 8332 4099
rect 8309 -706 8326 4082
rect 8309 -723 8332 -706
rect -340 -757 -320 -723
rect 8312 -757 8332 -723
rect -340 -760 -317 -757
rect -283 -760 8275 -757
rect 8309 -760 8332 -757
rect -340 -774 8332 -760
rect -334 -780 -266 -774
rect 8258 -780 8326 -774
<< viali >>
rect -317 4133 -283 4136
rect 8275 4133 8309 4136
rect -320 4099 8312 4133
rect -317 -723 -283 4099
rect 8275 -723 8309 4099
rect -320 -757 8312 -723
rect -317 -760 -283 -757
rect 8275 -760 8309 -757
<< metal1 >>
rect -340 4136 8332 4156
rect -340 4133 -317 4136
rect -283 4133 8275 4136
rect 8309 4133 8332 4136
rect -340 4099 -320 4133
rect 8312 4099 8332 4133
rect -340 3922 -317 4099
rect -283 4076 8275 4099
rect -283 3922 -260 4076
rect -340 3870 -326 3922
rect -274 3870 -260 3922
rect 68 3922 148 3936
rect 68 3896 82 3922
rect -340 1024 -317 3870
rect -283 1024 -260 3870
rect 62 3870 82 3896
rect 134 3896 148 3922
rect 2204 3922 2284 3936
rect 2204 3896 2218 3922
rect 134 3870 154 3896
rect 62 3546 154 3870
rect 2198 3870 2218 3896
rect 2270 3896 2284 3922
rect 7812 3922 7892 3936
rect 2270 3870 2290 3896
rect 424 3742 504 3756
rect 424 3716 438 3742
rect 418 3690 438 3716
rect 490 3716 504 3742
rect 780 3742 860 3756
rect 780 3716 794 3742
rect 490 3690 510 3716
rect 418 3546 510 3690
rect 774 3690 794 3716
rect 846 3716 860 3742
rect 1136 3742 1216 3756
rect 1136 3716 1150 3742
rect 846 3690 866 3716
rect 774 3546 866 3690
rect 1130 3690 1150 3716
rect 1202 3716 1216 3742
rect 1492 3742 1572 3756
rect 1492 3716 1506 3742
rect 1202 3690 1222 3716
rect 1130 2746 1222 3690
rect 1486 3690 1506 3716
rect 1558 3716 1572 3742
rect 1848 3742 1928 3756
rect 1848 3716 1862 3742
rect 1558 3690 1578 3716
rect 1486 3546 1578 3690
rect 1842 3690 1862 3716
rect 1914 3716 1928 3742
rect 1914 3690 1934 3716
rect 1842 3546 1934 3690
rect 2198 3546 2290 3870
rect 7812 3870 7826 3922
rect 7878 3870 7892 3922
rect 6 1038 52 1878
rect -340 972 -326 1024
rect -274 972 -260 1024
rect -340 844 -317 972
rect -283 844 -260 972
rect -28 1024 52 1038
rect -28 972 -14 1024
rect 38 972 52 1024
rect -28 958 52 972
rect 164 1038 210 1878
rect 362 1578 408 1878
rect 520 1758 566 1878
rect 520 1744 600 1758
rect 520 1692 534 1744
rect 586 1692 600 1744
rect 520 1678 600 1692
rect 718 1578 764 1878
rect 876 1758 922 1878
rect 876 1744 956 1758
rect 876 1692 890 1744
rect 942 1692 956 1744
rect 876 1678 956 1692
rect 328 1564 408 1578
rect 328 1512 342 1564
rect 394 1512 408 1564
rect 328 1498 408 1512
rect 684 1564 764 1578
rect 684 1512 698 1564
rect 750 1512 764 1564
rect 684 1498 764 1512
rect 1074 1398 1120 1878
rect 1040 1384 1120 1398
rect 1040 1332 1054 1384
rect 1106 1332 1120 1384
rect 1040 1318 1120 1332
rect 1232 1218 1278 1878
rect 1430 1578 1476 1878
rect 1588 1758 1634 1878
rect 1588 1744 1668 1758
rect 1588 1692 1602 1744
rect 1654 1692 1668 1744
rect 1588 1678 1668 1692
rect 1786 1578 1832 1878
rect 1944 1758 1990 1878
rect 1944 1744 2024 1758
rect 1944 1692 1958 1744
rect 2010 1692 2024 1744
rect 1944 1678 2024 1692
rect 1396 1564 1476 1578
rect 1396 1512 1410 1564
rect 1462 1512 1476 1564
rect 1396 1498 1476 1512
rect 1752 1564 1832 1578
rect 1752 1512 1766 1564
rect 1818 1512 1832 1564
rect 1752 1498 1832 1512
rect 1232 1204 1312 1218
rect 1232 1152 1246 1204
rect 1298 1152 1312 1204
rect 1232 1138 1312 1152
rect 2142 1038 2188 1878
rect 164 1024 244 1038
rect 164 972 178 1024
rect 230 972 244 1024
rect 164 958 244 972
rect 2108 1024 2188 1038
rect 2108 972 2122 1024
rect 2174 972 2188 1024
rect 2108 958 2188 972
rect 2300 1038 2346 1878
rect 7412 1564 7492 1578
rect 7412 1512 7426 1564
rect 7478 1512 7492 1564
rect 2300 1024 2380 1038
rect 2300 972 2314 1024
rect 2366 972 2380 1024
rect 2300 958 2380 972
rect -340 792 -326 844
rect -274 792 -260 844
rect 418 844 498 858
rect 418 818 432 844
rect -340 -494 -317 792
rect -283 -494 -260 792
rect 62 792 432 818
rect 484 818 498 844
rect 6754 844 6834 858
rect 6754 818 6768 844
rect 484 792 854 818
rect 62 468 854 792
rect 6398 792 6768 818
rect 6820 818 6834 844
rect 6820 792 7190 818
rect 1474 664 1554 678
rect 1474 638 1488 664
rect 1118 612 1488 638
rect 1540 638 1554 664
rect 2530 664 2610 678
rect 2530 638 2544 664
rect 1540 612 1910 638
rect 1118 468 1910 612
rect 2174 612 2544 638
rect 2596 638 2610 664
rect 3586 664 3666 678
rect 3586 638 3600 664
rect 2596 612 2966 638
rect 2174 468 2966 612
rect 3230 612 3600 638
rect 3652 638 3666 664
rect 4642 664 4722 678
rect 4642 638 4656 664
rect 3652 612 4022 638
rect 3230 268 4022 612
rect 4286 612 4656 638
rect 4708 638 4722 664
rect 5698 664 5778 678
rect 5698 638 5712 664
rect 4708 612 5078 638
rect 4286 468 5078 612
rect 5342 612 5712 638
rect 5764 638 5778 664
rect 5764 612 6134 638
rect 5342 468 6134 612
rect 6398 468 7190 792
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
rect 4032 -300 4078 0
rect 4032 -314 4112 -300
rect 4032 -366 4046 -314
rect 4098 -366 4112 -314
rect 4032 -380 4112 -366
rect 4230 -480 4276 0
rect 5088 -120 5134 0
rect 5088 -134 5168 -120
rect 5088 -186 5102 -134
rect 5154 -186 5168 -134
rect 5088 -200 5168 -186
rect 5286 -480 5332 0
rect 6144 -120 6190 0
rect 6144 -134 6224 -120
rect 6144 -186 6158 -134
rect 6210 -186 6224 -134
rect 6144 -200 6224 -186
rect 6342 -480 6388 0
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
rect 7200 -480 7246 0
rect 7412 -134 7492 1512
rect 7412 -186 7426 -134
rect 7478 -186 7492 -134
rect 7412 -200 7492 -186
rect 7612 1384 7692 1398
rect 7612 1332 7626 1384
rect 7678 1332 7692 1384
rect 7612 664 7692 1332
rect 7612 612 7626 664
rect 7678 612 7692 664
rect 7612 -314 7692 612
rect 7612 -366 7626 -314
rect 7678 -366 7692 -314
rect 7612 -380 7692 -366
rect 7812 1024 7892 3870
rect 8012 3742 8092 3756
rect 8012 3690 8026 3742
rect 8078 3690 8092 3742
rect 8012 1744 8092 3690
rect 8012 1692 8026 1744
rect 8078 1692 8092 1744
rect 8012 1678 8092 1692
rect 7812 972 7826 1024
rect 7878 972 7892 1024
rect 7812 844 7892 972
rect 7812 792 7826 844
rect 7878 792 7892 844
rect 7200 -494 7280 -480
rect 7200 -546 7214 -494
rect 7266 -546 7280 -494
rect 7200 -560 7280 -546
rect 7812 -494 7892 792
rect 7812 -546 7826 -494
rect 7878 -546 7892 -494
rect 7812 -560 7892 -546
rect 8252 -700 8275 4076
rect -283 -723 8275 -700
rect 8309 -723 8332 4099
rect -340 -757 -320 -723
rect 8312 -757 8332 -723
rect -340 -760 -317 -757
rect -283 -760 8275 -757
rect 8309 -760 8332 -757
rect -340 -780 8332 -760
<< via1 >>
rect -326 3870 -317 3922
rect -317 3870 -283 3922
rect -283 3870 -274 3922
rect 82 3870 134 3922
rect 2218 3870 2270 3922
rect 438 3690 490 3742
rect 794 3690 846 3742
rect 1150 3690 1202 3742
rect 1506 3690 1558 3742
rect 1862 3690 1914 3742
rect 7826 3870 7878 3922
rect -326 972 -317 1024
rect -317 972 -283 1024
rect -283 972 -274 1024
rect -14 972 38 1024
rect 534 1692 586 1744
rect 890 1692 942 1744
rect 342 1512 394 1564
rect 698 1512 750 1564
rect 1054 1332 1106 1384
rect 1602 1692 1654 1744
rect 1958 1692 2010 1744
rect 1410 1512 1462 1564
rect 1766 1512 1818 1564
rect 1246 1152 1298 1204
rect 178 972 230 1024
rect 2122 972 2174 1024
rect 7426 1512 7478 1564
rect 2314 972 2366 1024
rect -326 792 -317 844
rect -317 792 -283 844
rect -283 792 -274 844
rect 432 792 484 844
rect 6768 792 6820 844
rect 1488 612 1540 664
rect 2544 612 2596 664
rect 3600 612 3652 664
rect 4656 612 4708 664
rect 5712 612 5764 664
rect -326 -546 -317 -494
rect -317 -546 -283 -494
rect -283 -546 -274 -494
rect -14 -546 38 -494
rect 1934 -186 1986 -134
rect 2990 -186 3042 -134
rect 4046 -366 4098 -314
rect 5102 -186 5154 -134
rect 6158 -186 6210 -134
rect 878 -546 930 -494
rect 1042 -546 1094 -494
rect 2098 -546 2150 -494
rect 3154 -546 3206 -494
rect 4210 -546 4262 -494
rect 5266 -546 5318 -494
rect 6322 -546 6374 -494
rect 7426 -186 7478 -134
rect 7626 1332 7678 1384
rect 7626 612 7678 664
rect 7626 -366 7678 -314
rect 8026 3690 8078 3742
rect 8026 1692 8078 1744
rect 7826 972 7878 1024
rect 7826 792 7878 844
rect 7214 -546 7266 -494
rect 7826 -546 7878 -494
<< metal2 >>
rect -340 3922 8532 3936
rect -340 3870 -326 3922
rect -274 3870 82 3922
rect 134 3870 2218 3922
rect 2270 3870 7826 3922
rect 7878 3870 8532 3922
rect -340 3856 8532 3870
rect 424 3742 504 3756
rect 424 3736 438 3742
rect 398 3696 438 3736
rect 424 3690 438 3696
rect 490 3736 504 3742
rect 780 3742 860 3756
rect 780 3736 794 3742
rect 490 3696 794 3736
rect 490 3690 504 3696
rect 424 3676 504 3690
rect 780 3690 794 3696
rect 846 3736 860 3742
rect 1136 3742 1216 3756
rect 1136 3736 1150 3742
rect 846 3696 1150 3736
rect 846 3690 860 3696
rect 780 3676 860 3690
rect 1136 3690 1150 3696
rect 1202 3736 1216 3742
rect 1492 3742 1572 3756
rect 1492 3736 1506 3742
rect 1202 3696 1506 3736
rect 1202 3690 1216 3696
rect 1136 3676 1216 3690
rect 1492 3690 1506 3696
rect 1558 3736 1572 3742
rect 1848 3742 1928 3756
rect 1848 3736 1862 3742
rect 1558 3696 1862 3736
rect 1558 3690 1572 3696
rect 1492 3676 1572 3690
rect 1848 3690 1862 3696
rect 1914 3736 1928 3742
rect 8012 3742 8092 3756
rect 8012 3736 8026 3742
rect 1914 3696 8026 3736
rect 1914 3690 1928 3696
rect 1848 3676 1928 3690
rect 8012 3690 8026 3696
rect 8078 3736 8092 3742
rect 8078 3696 8532 3736
rect 8078 3690 8092 3696
rect 8012 3676 8092 3690
rect 520 1744 600 1758
rect 520 1738 534 1744
rect 500 1698 534 1738
rect 520 1692 534 1698
rect 586 1738 600 1744
rect 876 1744 956 1758
rect 876 1738 890 1744
rect 586 1698 890 1738
rect 586 1692 600 1698
rect 520 1678 600 1692
rect 876 1692 890 1698
rect 942 1738 956 1744
rect 1588 1744 1668 1758
rect 1588 1738 1602 1744
rect 942 1698 1602 1738
rect 942 1692 956 1698
rect 876 1678 956 1692
rect 1588 1692 1602 1698
rect 1654 1738 1668 1744
rect 1944 1744 2024 1758
rect 1944 1738 1958 1744
rect 1654 1698 1958 1738
rect 1654 1692 1668 1698
rect 1588 1678 1668 1692
rect 1944 1692 1958 1698
rect 2010 1738 2024 1744
rect 8012 1744 8092 1758
rect 8012 1738 8026 1744
rect 2010 1698 8026 1738
rect 2010 1692 2024 1698
rect 1944 1678 2024 1692
rect 8012 1692 8026 1698
rect 8078 1738 8092 1744
rect 8078 1698 8532 1738
rect 8078 1692 8092 1698
rect 8012 1678 8092 1692
rect 328 1564 408 1578
rect 328 1512 342 1564
rect 394 1558 408 1564
rect 684 1564 764 1578
rect 684 1558 698 1564
rect 394 1518 698 1558
rect 394 1512 408 1518
rect 328 1498 408 1512
rect 684 1512 698 1518
rect 750 1558 764 1564
rect 1396 1564 1476 1578
rect 1396 1558 1410 1564
rect 750 1518 1410 1558
rect 750 1512 764 1518
rect 684 1498 764 1512
rect 1396 1512 1410 1518
rect 1462 1558 1476 1564
rect 1752 1564 1832 1578
rect 1752 1558 1766 1564
rect 1462 1518 1766 1558
rect 1462 1512 1476 1518
rect 1396 1498 1476 1512
rect 1752 1512 1766 1518
rect 1818 1558 1832 1564
rect 7412 1564 7492 1578
rect 7412 1558 7426 1564
rect 1818 1518 7426 1558
rect 1818 1512 1832 1518
rect 1752 1498 1832 1512
rect 7412 1512 7426 1518
rect 7478 1558 7492 1564
rect 7478 1518 8532 1558
rect 7478 1512 7492 1518
rect 7412 1498 7492 1512
rect 1040 1384 1120 1398
rect 1040 1332 1054 1384
rect 1106 1378 1120 1384
rect 7612 1384 7692 1398
rect 7612 1378 7626 1384
rect 1106 1338 7626 1378
rect 1106 1332 1120 1338
rect 1040 1318 1120 1332
rect 7612 1332 7626 1338
rect 7678 1378 7692 1384
rect 7678 1338 8532 1378
rect 7678 1332 7692 1338
rect 7612 1318 7692 1332
rect -300 1204 8532 1218
rect -300 1152 1246 1204
rect 1298 1152 8532 1204
rect -300 1138 8532 1152
rect -340 1024 8532 1038
rect -340 972 -326 1024
rect -274 972 -14 1024
rect 38 972 178 1024
rect 230 972 2122 1024
rect 2174 972 2314 1024
rect 2366 972 7826 1024
rect 7878 972 8532 1024
rect -340 958 8532 972
rect -340 844 8532 858
rect -340 792 -326 844
rect -274 792 432 844
rect 484 792 6768 844
rect 6820 792 7826 844
rect 7878 792 8532 844
rect -340 778 8532 792
rect 1474 664 1554 678
rect 1474 658 1488 664
rect 1098 618 1488 658
rect 1474 612 1488 618
rect 1540 658 1554 664
rect 2530 664 2610 678
rect 2530 658 2544 664
rect 1540 618 2544 658
rect 1540 612 1554 618
rect 1474 598 1554 612
rect 2530 612 2544 618
rect 2596 658 2610 664
rect 3586 664 3666 678
rect 3586 658 3600 664
rect 2596 618 3600 658
rect 2596 612 2610 618
rect 2530 598 2610 612
rect 3586 612 3600 618
rect 3652 658 3666 664
rect 4642 664 4722 678
rect 4642 658 4656 664
rect 3652 618 4656 658
rect 3652 612 3666 618
rect 3586 598 3666 612
rect 4642 612 4656 618
rect 4708 658 4722 664
rect 5698 664 5778 678
rect 5698 658 5712 664
rect 4708 618 5712 658
rect 4708 612 4722 618
rect 4642 598 4722 612
rect 5698 612 5712 618
rect 5764 658 5778 664
rect 7612 664 7692 678
rect 7612 658 7626 664
rect 5764 618 7626 658
rect 5764 612 5778 618
rect 5698 598 5778 612
rect 7612 612 7626 618
rect 7678 658 7692 664
rect 7678 618 8532 658
rect 7678 612 7692 618
rect 7612 598 7692 612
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
rect 5088 -134 5168 -120
rect 5088 -140 5102 -134
rect 3042 -180 5102 -140
rect 3042 -186 3056 -180
rect 2976 -200 3056 -186
rect 5088 -186 5102 -180
rect 5154 -140 5168 -134
rect 6144 -134 6224 -120
rect 6144 -140 6158 -134
rect 5154 -180 6158 -140
rect 5154 -186 5168 -180
rect 5088 -200 5168 -186
rect 6144 -186 6158 -180
rect 6210 -140 6224 -134
rect 7412 -134 7492 -120
rect 7412 -140 7426 -134
rect 6210 -180 7426 -140
rect 6210 -186 6224 -180
rect 6144 -200 6224 -186
rect 7412 -186 7426 -180
rect 7478 -140 7492 -134
rect 7478 -180 8532 -140
rect 7478 -186 7492 -180
rect 7412 -200 7492 -186
rect 4032 -314 4112 -300
rect 4032 -320 4046 -314
rect 4012 -360 4046 -320
rect 4032 -366 4046 -360
rect 4098 -320 4112 -314
rect 7612 -314 7692 -300
rect 7612 -320 7626 -314
rect 4098 -360 7626 -320
rect 4098 -366 4112 -360
rect 4032 -380 4112 -366
rect 7612 -366 7626 -360
rect 7678 -320 7692 -314
rect 7678 -360 8532 -320
rect 7678 -366 7692 -360
rect 7612 -380 7692 -366
rect -340 -494 8532 -480
rect -340 -546 -326 -494
rect -274 -546 -14 -494
rect 38 -546 878 -494
rect 930 -546 1042 -494
rect 1094 -546 2098 -494
rect 2150 -546 3154 -494
rect 3206 -546 4210 -494
rect 4262 -546 5266 -494
rect 5318 -546 6322 -494
rect 6374 -546 7214 -494
rect 7266 -546 7826 -494
rect 7878 -546 8532 -494
rect -340 -560 8532 -546
use sky130_fd_pr__nfet_01v8_QTFLRA  r1A1
timestamp 0
transform 1 0 1514 0 1 231
box -458 -257 458 257
use sky130_fd_pr__nfet_01v8_QTFLRA  r1A2
timestamp 0
transform 1 0 2570 0 1 231
box -458 -257 458 257
use sky130_fd_pr__nfet_01v8_QTFLRA  r1A3
timestamp 0
transform 1 0 4682 0 1 231
box -458 -257 458 257
use sky130_fd_pr__nfet_01v8_QTFLRA  r1A4
timestamp 0
transform 1 0 5738 0 1 231
box -458 -257 458 257
use sky130_fd_pr__nfet_01v8_QTN9YA  r1B1
timestamp 0
transform 1 0 3626 0 1 131
box -458 -157 458 157
use sky130_fd_pr__nfet_01v8_QTFLRA  r1D1
timestamp 0
transform 1 0 458 0 1 231
box -458 -257 458 257
use sky130_fd_pr__nfet_01v8_QTFLRA  r1D2
timestamp 0
transform 1 0 6794 0 1 231
box -458 -257 458 257
use sky130_fd_pr__nfet_01v8_G8A2VJ  r2A1
timestamp 0
transform 1 0 464 0 1 2709
box -108 -857 108 857
use sky130_fd_pr__nfet_01v8_G8A2VJ  r2A2
timestamp 0
transform 1 0 820 0 1 2709
box -108 -857 108 857
use sky130_fd_pr__nfet_01v8_G8A2VJ  r2A3
timestamp 0
transform 1 0 1532 0 1 2709
box -108 -857 108 857
use sky130_fd_pr__nfet_01v8_G8A2VJ  r2A4
timestamp 0
transform 1 0 1888 0 1 2709
box -108 -857 108 857
use sky130_fd_pr__nfet_01v8_CNYHUK  r2B1
timestamp 0
transform 1 0 1176 0 1 2309
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_G8A2VJ  r2D1
timestamp 0
transform 1 0 108 0 1 2709
box -108 -857 108 857
use sky130_fd_pr__nfet_01v8_G8A2VJ  r2D2
timestamp 0
transform 1 0 2244 0 1 2709
box -108 -857 108 857
<< labels >>
flabel metal2 8452 1138 8532 1218 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 8452 -560 8532 -480 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 8452 1698 8532 1738 0 FreeSans 320 0 0 0 in
port 3 nsew
flabel metal2 8452 -360 8532 -320 0 FreeSans 320 0 0 0 y
port 4 nsew
flabel metal2 8452 -180 8532 -140 0 FreeSans 320 0 0 0 a
<< properties >>
string hk_order_m12 DAABAAD
string hk_order_m43 DAABAAD
string hk_ports vdd 5.889999999999999 vss -2.6 in 8.59 y -1.7
string hk_ring -1.5 -3.7 41.46 20.58
string hk_xb 42.660000000000004
<< end >>
