magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 1714 8203 7248 8223
rect 1638 8036 7508 8203
rect 1396 5976 7508 8036
rect -1360 -1800 7508 5976
rect -1320 -1820 6428 -1800
<< nwell >>
rect 2656 4556 3828 6776
<< psubdiff >>
rect -60 1855 3688 1898
rect -60 1821 -20 1855
rect 3648 1821 3688 1855
rect -60 1778 3688 1821
rect -60 -483 5168 -440
rect -60 -517 -20 -483
rect 5128 -517 5168 -483
rect -60 -560 5168 -517
<< nsubdiff >>
rect 2796 4693 3688 4736
rect 2796 4659 2836 4693
rect 3648 4659 3688 4693
rect 2796 4616 3688 4659
<< psubdiffcont >>
rect -20 1821 3648 1855
rect -20 -517 5128 -483
<< nsubdiffcont >>
rect 2836 4659 3648 4693
<< locali >>
rect 2816 4693 3668 4710
rect 2816 4659 2836 4693
rect 3648 4659 3668 4693
rect 2816 4642 3668 4659
rect -40 1855 3668 1872
rect -40 1821 -20 1855
rect 3648 1821 3668 1855
rect -40 1804 3668 1821
rect -40 -483 5148 -466
rect -40 -517 -20 -483
rect 5128 -517 5148 -483
rect -40 -534 5148 -517
<< viali >>
rect 2836 4659 3648 4693
rect -20 1821 3648 1855
rect -20 -517 5128 -483
<< metal1 >>
rect 2974 6949 3054 6963
rect 2974 6923 2988 6949
rect 2918 6897 2988 6923
rect 3040 6923 3054 6949
rect 3430 6949 3510 6963
rect 3430 6923 3444 6949
rect 3040 6897 3110 6923
rect 2918 6753 3110 6897
rect 3374 6897 3444 6923
rect 3496 6923 3510 6949
rect 5908 6949 5988 6963
rect 3496 6897 3566 6923
rect 3374 6753 3566 6897
rect 5908 6897 5922 6949
rect 5974 6897 5988 6949
rect 2862 4716 2908 5476
rect 3120 5356 3166 5476
rect 3120 5342 3200 5356
rect 3120 5290 3134 5342
rect 3186 5290 3200 5342
rect 3120 5276 3200 5290
rect 3318 4716 3364 5476
rect 3576 5056 3622 5476
rect 5708 5342 5788 5356
rect 5708 5290 5722 5342
rect 5774 5290 5788 5342
rect 3576 5042 3656 5056
rect 3576 4990 3590 5042
rect 3642 4990 3656 5042
rect 3576 4976 3656 4990
rect 2816 4702 3668 4716
rect 2816 4693 2876 4702
rect 3116 4693 3668 4702
rect 2816 4659 2836 4693
rect 3648 4659 3668 4693
rect 2816 4650 2876 4659
rect 3116 4650 3668 4659
rect 2816 4636 3668 4650
rect 118 4302 198 4316
rect 118 4276 132 4302
rect 62 4250 132 4276
rect 184 4276 198 4302
rect 3430 4302 3510 4316
rect 3430 4276 3444 4302
rect 184 4250 254 4276
rect 62 3506 254 4250
rect 3374 4250 3444 4276
rect 3496 4276 3510 4302
rect 5508 4302 5588 4316
rect 3496 4250 3566 4276
rect 1417 4002 1497 4016
rect 1417 3976 1431 4002
rect 1232 3950 1431 3976
rect 1483 3976 1497 4002
rect 2131 4002 2211 4016
rect 2131 3976 2145 4002
rect 1483 3950 1682 3976
rect 703 3702 783 3716
rect 703 3676 717 3702
rect 518 3650 717 3676
rect 769 3676 783 3702
rect 769 3650 968 3676
rect 518 3506 968 3650
rect 1232 3506 1682 3950
rect 1946 3950 2145 3976
rect 2197 3976 2211 4002
rect 2197 3950 2396 3976
rect 1946 3506 2396 3950
rect 2845 3702 2925 3716
rect 2845 3676 2859 3702
rect 2660 3650 2859 3676
rect 2911 3676 2925 3702
rect 2911 3650 3110 3676
rect 2660 3506 3110 3650
rect 3374 3506 3566 4250
rect 5508 4250 5522 4302
rect 5574 4250 5588 4302
rect 6 1878 52 2938
rect 264 1878 310 2938
rect 462 2218 508 2938
rect 720 2818 766 2938
rect 720 2804 800 2818
rect 720 2752 734 2804
rect 786 2752 800 2804
rect 720 2738 800 2752
rect 978 2218 1024 2938
rect 1176 2218 1222 2938
rect 1434 2518 1480 2938
rect 1434 2504 1514 2518
rect 1434 2452 1448 2504
rect 1500 2452 1514 2504
rect 1434 2438 1514 2452
rect 1692 2218 1738 2938
rect 1890 2218 1936 2938
rect 2148 2518 2194 2938
rect 2148 2504 2228 2518
rect 2148 2452 2162 2504
rect 2214 2452 2228 2504
rect 2148 2438 2228 2452
rect 2406 2218 2452 2938
rect 2604 2218 2650 2938
rect 2862 2818 2908 2938
rect 2862 2804 2942 2818
rect 2862 2752 2876 2804
rect 2928 2752 2942 2804
rect 2862 2738 2942 2752
rect 3120 2218 3166 2938
rect 428 2204 508 2218
rect 428 2152 442 2204
rect 494 2152 508 2204
rect 428 2138 508 2152
rect 944 2204 1024 2218
rect 944 2152 958 2204
rect 1010 2152 1024 2204
rect 944 2138 1024 2152
rect 1142 2204 1222 2218
rect 1142 2152 1156 2204
rect 1208 2152 1222 2204
rect 1142 2138 1222 2152
rect 1658 2204 1738 2218
rect 1658 2152 1672 2204
rect 1724 2152 1738 2204
rect 1658 2138 1738 2152
rect 1856 2204 1936 2218
rect 1856 2152 1870 2204
rect 1922 2152 1936 2204
rect 1856 2138 1936 2152
rect 2372 2204 2452 2218
rect 2372 2152 2386 2204
rect 2438 2152 2452 2204
rect 2372 2138 2452 2152
rect 2570 2204 2650 2218
rect 2570 2152 2584 2204
rect 2636 2152 2650 2204
rect 2570 2138 2650 2152
rect 3086 2204 3166 2218
rect 3086 2152 3100 2204
rect 3152 2152 3166 2204
rect 3086 2138 3166 2152
rect 3318 1878 3364 2938
rect 3576 1878 3622 2938
rect 5308 2204 5388 2218
rect 5308 2152 5322 2204
rect 5374 2152 5388 2204
rect -40 1864 3668 1878
rect -40 1855 20 1864
rect 260 1855 3668 1864
rect -40 1821 -20 1855
rect 3648 1821 3668 1855
rect -40 1812 20 1821
rect 260 1812 3668 1821
rect -40 1798 3668 1812
rect 218 1664 298 1678
rect 218 1638 232 1664
rect 62 1612 232 1638
rect 284 1638 298 1664
rect 874 1664 954 1678
rect 874 1638 888 1664
rect 284 1612 454 1638
rect 62 1468 454 1612
rect 718 1612 888 1638
rect 940 1638 954 1664
rect 1530 1664 1610 1678
rect 1530 1638 1544 1664
rect 940 1612 1110 1638
rect 718 1468 1110 1612
rect 1374 1612 1544 1638
rect 1596 1638 1610 1664
rect 2186 1664 2266 1678
rect 2186 1638 2200 1664
rect 1596 1612 1766 1638
rect 1374 1468 1766 1612
rect 2030 1612 2200 1638
rect 2252 1638 2266 1664
rect 2842 1664 2922 1678
rect 2842 1638 2856 1664
rect 2252 1612 2422 1638
rect 2030 1468 2422 1612
rect 2686 1612 2856 1638
rect 2908 1638 2922 1664
rect 3498 1664 3578 1678
rect 3498 1638 3512 1664
rect 2908 1612 3078 1638
rect 2686 1468 3078 1612
rect 3342 1612 3512 1638
rect 3564 1638 3578 1664
rect 4154 1664 4234 1678
rect 4154 1638 4168 1664
rect 3564 1612 3734 1638
rect 3342 1468 3734 1612
rect 3998 1612 4168 1638
rect 4220 1638 4234 1664
rect 4810 1664 4890 1678
rect 4810 1638 4824 1664
rect 4220 1612 4390 1638
rect 3998 1468 4390 1612
rect 4654 1612 4824 1638
rect 4876 1638 4890 1664
rect 4876 1612 5046 1638
rect 4654 1468 5046 1612
rect 6 -460 52 0
rect 464 -120 510 0
rect 464 -134 544 -120
rect 464 -186 478 -134
rect 530 -186 544 -134
rect 464 -200 544 -186
rect 662 -460 708 0
rect 1120 -120 1166 0
rect 1120 -134 1200 -120
rect 1120 -186 1134 -134
rect 1186 -186 1200 -134
rect 1120 -200 1200 -186
rect 1318 -460 1364 0
rect 1776 -120 1822 0
rect 1776 -134 1856 -120
rect 1776 -186 1790 -134
rect 1842 -186 1856 -134
rect 1776 -200 1856 -186
rect 1974 -460 2020 0
rect 2432 -120 2478 0
rect 2432 -134 2512 -120
rect 2432 -186 2446 -134
rect 2498 -186 2512 -134
rect 2432 -200 2512 -186
rect 2630 -460 2676 0
rect 3088 -120 3134 0
rect 3088 -134 3168 -120
rect 3088 -186 3102 -134
rect 3154 -186 3168 -134
rect 3088 -200 3168 -186
rect 3286 -460 3332 0
rect 3744 -120 3790 0
rect 3744 -134 3824 -120
rect 3744 -186 3758 -134
rect 3810 -186 3824 -134
rect 3744 -200 3824 -186
rect 3942 -460 3988 0
rect 4400 -120 4446 0
rect 4400 -134 4480 -120
rect 4400 -186 4414 -134
rect 4466 -186 4480 -134
rect 4400 -200 4480 -186
rect 4598 -460 4644 0
rect 5056 -120 5102 0
rect 5056 -134 5136 -120
rect 5056 -186 5070 -134
rect 5122 -186 5136 -134
rect 5056 -200 5136 -186
rect 5308 -134 5388 2152
rect 5308 -186 5322 -134
rect 5374 -186 5388 -134
rect 5308 -200 5388 -186
rect 5508 1864 5588 4250
rect 5708 2804 5788 5290
rect 5708 2752 5722 2804
rect 5774 2752 5788 2804
rect 5708 2738 5788 2752
rect 5908 5042 5988 6897
rect 5908 4990 5922 5042
rect 5974 4990 5988 5042
rect 5908 2504 5988 4990
rect 5908 2452 5922 2504
rect 5974 2452 5988 2504
rect 5908 2438 5988 2452
rect 5508 1812 5522 1864
rect 5574 1812 5588 1864
rect -40 -474 5148 -460
rect -40 -483 20 -474
rect 260 -483 5148 -474
rect -40 -517 -20 -483
rect 5128 -517 5148 -483
rect -40 -526 20 -517
rect 260 -526 5148 -517
rect -40 -540 5148 -526
rect 5508 -474 5588 1812
rect 5508 -526 5522 -474
rect 5574 -526 5588 -474
rect 5508 -540 5588 -526
<< via1 >>
rect 2988 6897 3040 6949
rect 3444 6897 3496 6949
rect 5922 6897 5974 6949
rect 3134 5290 3186 5342
rect 5722 5290 5774 5342
rect 3590 4990 3642 5042
rect 2876 4693 3116 4702
rect 2876 4659 3116 4693
rect 2876 4650 3116 4659
rect 132 4250 184 4302
rect 3444 4250 3496 4302
rect 1431 3950 1483 4002
rect 717 3650 769 3702
rect 2145 3950 2197 4002
rect 2859 3650 2911 3702
rect 5522 4250 5574 4302
rect 734 2752 786 2804
rect 1448 2452 1500 2504
rect 2162 2452 2214 2504
rect 2876 2752 2928 2804
rect 442 2152 494 2204
rect 958 2152 1010 2204
rect 1156 2152 1208 2204
rect 1672 2152 1724 2204
rect 1870 2152 1922 2204
rect 2386 2152 2438 2204
rect 2584 2152 2636 2204
rect 3100 2152 3152 2204
rect 5322 2152 5374 2204
rect 20 1855 260 1864
rect 20 1821 260 1855
rect 20 1812 260 1821
rect 232 1612 284 1664
rect 888 1612 940 1664
rect 1544 1612 1596 1664
rect 2200 1612 2252 1664
rect 2856 1612 2908 1664
rect 3512 1612 3564 1664
rect 4168 1612 4220 1664
rect 4824 1612 4876 1664
rect 478 -186 530 -134
rect 1134 -186 1186 -134
rect 1790 -186 1842 -134
rect 2446 -186 2498 -134
rect 3102 -186 3154 -134
rect 3758 -186 3810 -134
rect 4414 -186 4466 -134
rect 5070 -186 5122 -134
rect 5322 -186 5374 -134
rect 5722 2752 5774 2804
rect 5922 4990 5974 5042
rect 5922 2452 5974 2504
rect 5522 1812 5574 1864
rect 20 -483 260 -474
rect 20 -517 260 -483
rect 20 -526 260 -517
rect 5522 -526 5574 -474
<< metal2 >>
rect 2974 6949 3054 6963
rect 2974 6943 2988 6949
rect 2898 6903 2988 6943
rect 2974 6897 2988 6903
rect 3040 6943 3054 6949
rect 3430 6949 3510 6963
rect 3430 6943 3444 6949
rect 3040 6903 3444 6943
rect 3040 6897 3054 6903
rect 2974 6883 3054 6897
rect 3430 6897 3444 6903
rect 3496 6943 3510 6949
rect 5908 6949 5988 6963
rect 5908 6943 5922 6949
rect 3496 6903 5922 6943
rect 3496 6897 3510 6903
rect 3430 6883 3510 6897
rect 5908 6897 5922 6903
rect 5974 6943 5988 6949
rect 5974 6903 6248 6943
rect 5974 6897 5988 6903
rect 5908 6883 5988 6897
rect 3120 5342 3200 5356
rect 3120 5336 3134 5342
rect 3100 5296 3134 5336
rect 3120 5290 3134 5296
rect 3186 5336 3200 5342
rect 5708 5342 5788 5356
rect 5708 5336 5722 5342
rect 3186 5296 5722 5336
rect 3186 5290 3200 5296
rect 3120 5276 3200 5290
rect 5708 5290 5722 5296
rect 5774 5336 5788 5342
rect 5774 5296 6248 5336
rect 5774 5290 5788 5296
rect 5708 5276 5788 5290
rect 3576 5042 3656 5056
rect 3576 5036 3590 5042
rect 3556 4996 3590 5036
rect 3576 4990 3590 4996
rect 3642 5036 3656 5042
rect 5908 5042 5988 5056
rect 5908 5036 5922 5042
rect 3642 4996 5922 5036
rect 3642 4990 3656 4996
rect 3576 4976 3656 4990
rect 5908 4990 5922 4996
rect 5974 5036 5988 5042
rect 5974 4996 6248 5036
rect 5974 4990 5988 4996
rect 5908 4976 5988 4990
rect -100 4702 6248 4716
rect -100 4650 2876 4702
rect 3116 4650 6248 4702
rect -100 4636 6248 4650
rect -100 4302 6248 4316
rect -100 4250 132 4302
rect 184 4250 3444 4302
rect 3496 4250 5522 4302
rect 5574 4250 6248 4302
rect -100 4236 6248 4250
rect 1417 4002 1497 4016
rect 1417 3996 1431 4002
rect 1212 3956 1431 3996
rect 1417 3950 1431 3956
rect 1483 3996 1497 4002
rect 2131 4002 2211 4016
rect 2131 3996 2145 4002
rect 1483 3956 2145 3996
rect 1483 3950 1497 3956
rect 1417 3936 1497 3950
rect 2131 3950 2145 3956
rect 2197 3996 2211 4002
rect 2197 3956 6248 3996
rect 2197 3950 2211 3956
rect 2131 3936 2211 3950
rect 703 3702 783 3716
rect 703 3696 717 3702
rect 498 3656 717 3696
rect 703 3650 717 3656
rect 769 3696 783 3702
rect 2845 3702 2925 3716
rect 2845 3696 2859 3702
rect 769 3656 2859 3696
rect 769 3650 783 3656
rect 703 3636 783 3650
rect 2845 3650 2859 3656
rect 2911 3696 2925 3702
rect 2911 3656 6248 3696
rect 2911 3650 2925 3656
rect 2845 3636 2925 3650
rect 720 2804 800 2818
rect 720 2798 734 2804
rect 700 2758 734 2798
rect 720 2752 734 2758
rect 786 2798 800 2804
rect 2862 2804 2942 2818
rect 2862 2798 2876 2804
rect 786 2758 2876 2798
rect 786 2752 800 2758
rect 720 2738 800 2752
rect 2862 2752 2876 2758
rect 2928 2798 2942 2804
rect 5708 2804 5788 2818
rect 5708 2798 5722 2804
rect 2928 2758 5722 2798
rect 2928 2752 2942 2758
rect 2862 2738 2942 2752
rect 5708 2752 5722 2758
rect 5774 2798 5788 2804
rect 5774 2758 6248 2798
rect 5774 2752 5788 2758
rect 5708 2738 5788 2752
rect 1434 2504 1514 2518
rect 1434 2498 1448 2504
rect 1414 2458 1448 2498
rect 1434 2452 1448 2458
rect 1500 2498 1514 2504
rect 2148 2504 2228 2518
rect 2148 2498 2162 2504
rect 1500 2458 2162 2498
rect 1500 2452 1514 2458
rect 1434 2438 1514 2452
rect 2148 2452 2162 2458
rect 2214 2498 2228 2504
rect 5908 2504 5988 2518
rect 5908 2498 5922 2504
rect 2214 2458 5922 2498
rect 2214 2452 2228 2458
rect 2148 2438 2228 2452
rect 5908 2452 5922 2458
rect 5974 2498 5988 2504
rect 5974 2458 6248 2498
rect 5974 2452 5988 2458
rect 5908 2438 5988 2452
rect 428 2204 508 2218
rect 428 2152 442 2204
rect 494 2198 508 2204
rect 944 2204 1024 2218
rect 944 2198 958 2204
rect 494 2158 958 2198
rect 494 2152 508 2158
rect 428 2138 508 2152
rect 944 2152 958 2158
rect 1010 2198 1024 2204
rect 1142 2204 1222 2218
rect 1142 2198 1156 2204
rect 1010 2158 1156 2198
rect 1010 2152 1024 2158
rect 944 2138 1024 2152
rect 1142 2152 1156 2158
rect 1208 2198 1222 2204
rect 1658 2204 1738 2218
rect 1658 2198 1672 2204
rect 1208 2158 1672 2198
rect 1208 2152 1222 2158
rect 1142 2138 1222 2152
rect 1658 2152 1672 2158
rect 1724 2198 1738 2204
rect 1856 2204 1936 2218
rect 1856 2198 1870 2204
rect 1724 2158 1870 2198
rect 1724 2152 1738 2158
rect 1658 2138 1738 2152
rect 1856 2152 1870 2158
rect 1922 2198 1936 2204
rect 2372 2204 2452 2218
rect 2372 2198 2386 2204
rect 1922 2158 2386 2198
rect 1922 2152 1936 2158
rect 1856 2138 1936 2152
rect 2372 2152 2386 2158
rect 2438 2198 2452 2204
rect 2570 2204 2650 2218
rect 2570 2198 2584 2204
rect 2438 2158 2584 2198
rect 2438 2152 2452 2158
rect 2372 2138 2452 2152
rect 2570 2152 2584 2158
rect 2636 2198 2650 2204
rect 3086 2204 3166 2218
rect 3086 2198 3100 2204
rect 2636 2158 3100 2198
rect 2636 2152 2650 2158
rect 2570 2138 2650 2152
rect 3086 2152 3100 2158
rect 3152 2198 3166 2204
rect 5308 2204 5388 2218
rect 5308 2198 5322 2204
rect 3152 2158 5322 2198
rect 3152 2152 3166 2158
rect 3086 2138 3166 2152
rect 5308 2152 5322 2158
rect 5374 2198 5388 2204
rect 5374 2158 6248 2198
rect 5374 2152 5388 2158
rect 5308 2138 5388 2152
rect -100 1864 6248 1878
rect -100 1812 20 1864
rect 260 1812 5522 1864
rect 5574 1812 6248 1864
rect -100 1798 6248 1812
rect 218 1664 298 1678
rect 218 1658 232 1664
rect 42 1618 232 1658
rect 218 1612 232 1618
rect 284 1658 298 1664
rect 874 1664 954 1678
rect 874 1658 888 1664
rect 284 1618 888 1658
rect 284 1612 298 1618
rect 218 1598 298 1612
rect 874 1612 888 1618
rect 940 1658 954 1664
rect 1530 1664 1610 1678
rect 1530 1658 1544 1664
rect 940 1618 1544 1658
rect 940 1612 954 1618
rect 874 1598 954 1612
rect 1530 1612 1544 1618
rect 1596 1658 1610 1664
rect 2186 1664 2266 1678
rect 2186 1658 2200 1664
rect 1596 1618 2200 1658
rect 1596 1612 1610 1618
rect 1530 1598 1610 1612
rect 2186 1612 2200 1618
rect 2252 1658 2266 1664
rect 2842 1664 2922 1678
rect 2842 1658 2856 1664
rect 2252 1618 2856 1658
rect 2252 1612 2266 1618
rect 2186 1598 2266 1612
rect 2842 1612 2856 1618
rect 2908 1658 2922 1664
rect 3498 1664 3578 1678
rect 3498 1658 3512 1664
rect 2908 1618 3512 1658
rect 2908 1612 2922 1618
rect 2842 1598 2922 1612
rect 3498 1612 3512 1618
rect 3564 1658 3578 1664
rect 4154 1664 4234 1678
rect 4154 1658 4168 1664
rect 3564 1618 4168 1658
rect 3564 1612 3578 1618
rect 3498 1598 3578 1612
rect 4154 1612 4168 1618
rect 4220 1658 4234 1664
rect 4810 1664 4890 1678
rect 4810 1658 4824 1664
rect 4220 1618 4824 1658
rect 4220 1612 4234 1618
rect 4154 1598 4234 1612
rect 4810 1612 4824 1618
rect 4876 1658 4890 1664
rect 4876 1618 6248 1658
rect 4876 1612 4890 1618
rect 4810 1598 4890 1612
rect 464 -134 544 -120
rect 464 -140 478 -134
rect 444 -180 478 -140
rect 464 -186 478 -180
rect 530 -140 544 -134
rect 1120 -134 1200 -120
rect 1120 -140 1134 -134
rect 530 -180 1134 -140
rect 530 -186 544 -180
rect 464 -200 544 -186
rect 1120 -186 1134 -180
rect 1186 -140 1200 -134
rect 1776 -134 1856 -120
rect 1776 -140 1790 -134
rect 1186 -180 1790 -140
rect 1186 -186 1200 -180
rect 1120 -200 1200 -186
rect 1776 -186 1790 -180
rect 1842 -140 1856 -134
rect 2432 -134 2512 -120
rect 2432 -140 2446 -134
rect 1842 -180 2446 -140
rect 1842 -186 1856 -180
rect 1776 -200 1856 -186
rect 2432 -186 2446 -180
rect 2498 -140 2512 -134
rect 3088 -134 3168 -120
rect 3088 -140 3102 -134
rect 2498 -180 3102 -140
rect 2498 -186 2512 -180
rect 2432 -200 2512 -186
rect 3088 -186 3102 -180
rect 3154 -140 3168 -134
rect 3744 -134 3824 -120
rect 3744 -140 3758 -134
rect 3154 -180 3758 -140
rect 3154 -186 3168 -180
rect 3088 -200 3168 -186
rect 3744 -186 3758 -180
rect 3810 -140 3824 -134
rect 4400 -134 4480 -120
rect 4400 -140 4414 -134
rect 3810 -180 4414 -140
rect 3810 -186 3824 -180
rect 3744 -200 3824 -186
rect 4400 -186 4414 -180
rect 4466 -140 4480 -134
rect 5056 -134 5136 -120
rect 5056 -140 5070 -134
rect 4466 -180 5070 -140
rect 4466 -186 4480 -180
rect 4400 -200 4480 -186
rect 5056 -186 5070 -180
rect 5122 -140 5136 -134
rect 5308 -134 5388 -120
rect 5308 -140 5322 -134
rect 5122 -180 5322 -140
rect 5122 -186 5136 -180
rect 5056 -200 5136 -186
rect 5308 -186 5322 -180
rect 5374 -140 5388 -134
rect 5374 -180 6248 -140
rect 5374 -186 5388 -180
rect 5308 -200 5388 -186
rect -100 -474 6248 -460
rect -100 -526 20 -474
rect 260 -526 5522 -474
rect 5574 -526 6248 -474
rect -100 -540 6248 -526
use sky130_fd_pr__nfet_01v8_JPUJR2  XMD_L
timestamp 0
transform 1 0 158 0 1 3219
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMD_R
timestamp 0
transform 1 0 3470 0 1 3219
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_VE6VPE  XMN1_1
timestamp 0
transform 1 0 743 0 1 3219
box -287 -307 287 307
use sky130_fd_pr__nfet_01v8_VE6VPE  XMN1_2
timestamp 0
transform 1 0 2885 0 1 3219
box -287 -307 287 307
use sky130_fd_pr__nfet_01v8_VE6VPE  XMN2_1
timestamp 0
transform 1 0 1457 0 1 3219
box -287 -307 287 307
use sky130_fd_pr__nfet_01v8_VE6VPE  XMN2_2
timestamp 0
transform 1 0 2171 0 1 3219
box -287 -307 287 307
use sky130_fd_pr__pfet_01v8_CC7TQX  XMP1_1
timestamp 0
transform 1 0 3014 0 1 6112
box -194 -698 194 664
use sky130_fd_pr__pfet_01v8_CC7TQX  XMP2_1
timestamp 0
transform 1 0 3470 0 1 6112
box -194 -698 194 664
use sky130_fd_pr__nfet_01v8_VT43PY  XMT_1
timestamp 0
transform 1 0 258 0 1 731
box -258 -757 258 757
use sky130_fd_pr__nfet_01v8_VT43PY  XMT_2
timestamp 0
transform 1 0 914 0 1 731
box -258 -757 258 757
use sky130_fd_pr__nfet_01v8_VT43PY  XMT_3
timestamp 0
transform 1 0 1570 0 1 731
box -258 -757 258 757
use sky130_fd_pr__nfet_01v8_VT43PY  XMT_4
timestamp 0
transform 1 0 2226 0 1 731
box -258 -757 258 757
use sky130_fd_pr__nfet_01v8_VT43PY  XMT_5
timestamp 0
transform 1 0 2882 0 1 731
box -258 -757 258 757
use sky130_fd_pr__nfet_01v8_VT43PY  XMT_6
timestamp 0
transform 1 0 3538 0 1 731
box -258 -757 258 757
use sky130_fd_pr__nfet_01v8_VT43PY  XMT_7
timestamp 0
transform 1 0 4194 0 1 731
box -258 -757 258 757
use sky130_fd_pr__nfet_01v8_VT43PY  XMT_8
timestamp 0
transform 1 0 4850 0 1 731
box -258 -757 258 757
<< labels >>
flabel metal2 6168 4636 6248 4716 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 6168 -540 6248 -460 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 6168 3656 6248 3696 0 FreeSans 320 0 0 0 inp
port 3 nsew
flabel metal2 6168 3956 6248 3996 0 FreeSans 320 0 0 0 inn
port 4 nsew
flabel metal2 6168 1618 6248 1658 0 FreeSans 320 0 0 0 nb
port 5 nsew
flabel metal2 6168 2758 6248 2798 0 FreeSans 320 0 0 0 out
port 6 nsew
flabel metal2 6168 2458 6248 2498 0 FreeSans 320 0 0 0 outd
port 7 nsew
flabel metal2 6168 -180 6248 -140 0 FreeSans 320 0 0 0 tail
<< properties >>
string hk_order_pair DAABBBBAAD
string hk_ports vdd 23.38 vss -2.5 inp 18.38 inn 19.88 nb 8.19 out 13.89 outd 12.39
string hk_xb 31.24
<< end >>
