magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 2506 8203 7248 8223
rect 2430 8036 7508 8203
rect 2188 5976 7508 8036
rect -1360 -1800 7508 5976
rect -1320 -1820 6428 -1800
<< nwell >>
rect 3448 4556 4620 6776
<< psubdiff >>
rect -60 1855 4480 1898
rect -60 1821 -20 1855
rect 4440 1821 4480 1855
rect -60 1778 4480 1821
rect -60 -483 5168 -440
rect -60 -517 -20 -483
rect 5128 -517 5168 -483
rect -60 -560 5168 -517
<< nsubdiff >>
rect 3588 4693 4480 4736
rect 3588 4659 3628 4693
rect 4440 4659 4480 4693
rect 3588 4616 4480 4659
<< psubdiffcont >>
rect -20 1821 4440 1855
rect -20 -517 5128 -483
<< nsubdiffcont >>
rect 3628 4659 4440 4693
<< locali >>
rect 3608 4693 4460 4710
rect 3608 4659 3628 4693
rect 4440 4659 4460 4693
rect 3608 4642 4460 4659
rect -40 1855 4460 1872
rect -40 1821 -20 1855
rect 4440 1821 4460 1855
rect -40 1804 4460 1821
rect -40 -483 5148 -466
rect -40 -517 -20 -483
rect 5128 -517 5148 -483
rect -40 -534 5148 -517
<< viali >>
rect 3628 4659 4440 4693
rect -20 1821 4440 1855
rect -20 -517 5128 -483
<< metal1 >>
rect 3766 6949 3846 6963
rect 3766 6923 3780 6949
rect 3710 6897 3780 6923
rect 3832 6923 3846 6949
rect 4222 6949 4302 6963
rect 4222 6923 4236 6949
rect 3832 6897 3902 6923
rect 3710 6753 3902 6897
rect 4166 6897 4236 6923
rect 4288 6923 4302 6949
rect 5908 6949 5988 6963
rect 4288 6897 4358 6923
rect 4166 6753 4358 6897
rect 5908 6897 5922 6949
rect 5974 6897 5988 6949
rect 3654 4716 3700 5476
rect 3912 5356 3958 5476
rect 3912 5342 3992 5356
rect 3912 5290 3926 5342
rect 3978 5290 3992 5342
rect 3912 5276 3992 5290
rect 4110 4716 4156 5476
rect 4368 5056 4414 5476
rect 5708 5342 5788 5356
rect 5708 5290 5722 5342
rect 5774 5290 5788 5342
rect 4368 5042 4448 5056
rect 4368 4990 4382 5042
rect 4434 4990 4448 5042
rect 4368 4976 4448 4990
rect 3608 4702 4460 4716
rect 3608 4693 3668 4702
rect 3908 4693 4460 4702
rect 3608 4659 3628 4693
rect 4440 4659 4460 4693
rect 3608 4650 3668 4659
rect 3908 4650 4460 4659
rect 3608 4636 4460 4650
rect 118 4302 198 4316
rect 118 4276 132 4302
rect 62 4250 132 4276
rect 184 4276 198 4302
rect 4222 4302 4302 4316
rect 4222 4276 4236 4302
rect 184 4250 254 4276
rect 62 3506 254 4250
rect 4166 4250 4236 4276
rect 4288 4276 4302 4302
rect 5508 4302 5588 4316
rect 4288 4250 4358 4276
rect 1030 4002 1110 4016
rect 1030 3976 1044 4002
rect 974 3950 1044 3976
rect 1096 3976 1110 4002
rect 1486 4002 1566 4016
rect 1486 3976 1500 4002
rect 1096 3950 1166 3976
rect 574 3702 654 3716
rect 574 3676 588 3702
rect 518 3650 588 3676
rect 640 3676 654 3702
rect 640 3650 710 3676
rect 518 3506 710 3650
rect 974 3506 1166 3950
rect 1430 3950 1500 3976
rect 1552 3976 1566 4002
rect 2398 4002 2478 4016
rect 2398 3976 2412 4002
rect 1552 3950 1622 3976
rect 1430 3506 1622 3950
rect 2342 3950 2412 3976
rect 2464 3976 2478 4002
rect 3766 4002 3846 4016
rect 3766 3976 3780 4002
rect 2464 3950 2534 3976
rect 1942 3702 2022 3716
rect 1942 3676 1956 3702
rect 1886 3650 1956 3676
rect 2008 3676 2022 3702
rect 2008 3650 2078 3676
rect 1886 3506 2078 3650
rect 2342 3506 2534 3950
rect 3710 3950 3780 3976
rect 3832 3976 3846 4002
rect 3832 3950 3902 3976
rect 2854 3702 2934 3716
rect 2854 3676 2868 3702
rect 2798 3650 2868 3676
rect 2920 3676 2934 3702
rect 3310 3702 3390 3716
rect 3310 3676 3324 3702
rect 2920 3650 2990 3676
rect 2798 3506 2990 3650
rect 3254 3650 3324 3676
rect 3376 3676 3390 3702
rect 3376 3650 3446 3676
rect 3254 3506 3446 3650
rect 3710 3506 3902 3950
rect 4166 3506 4358 4250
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
rect 918 2218 964 2938
rect 1176 2518 1222 2938
rect 1176 2504 1256 2518
rect 1176 2452 1190 2504
rect 1242 2452 1256 2504
rect 1176 2438 1256 2452
rect 1374 2218 1420 2938
rect 1632 2518 1678 2938
rect 1632 2504 1712 2518
rect 1632 2452 1646 2504
rect 1698 2452 1712 2504
rect 1632 2438 1712 2452
rect 1830 2218 1876 2938
rect 2088 2818 2134 2938
rect 2088 2804 2168 2818
rect 2088 2752 2102 2804
rect 2154 2752 2168 2804
rect 2088 2738 2168 2752
rect 2286 2218 2332 2938
rect 2544 2518 2590 2938
rect 2544 2504 2624 2518
rect 2544 2452 2558 2504
rect 2610 2452 2624 2504
rect 2544 2438 2624 2452
rect 2742 2218 2788 2938
rect 3000 2818 3046 2938
rect 3000 2804 3080 2818
rect 3000 2752 3014 2804
rect 3066 2752 3080 2804
rect 3000 2738 3080 2752
rect 3198 2218 3244 2938
rect 3456 2818 3502 2938
rect 3456 2804 3536 2818
rect 3456 2752 3470 2804
rect 3522 2752 3536 2804
rect 3456 2738 3536 2752
rect 3654 2218 3700 2938
rect 3912 2518 3958 2938
rect 3912 2504 3992 2518
rect 3912 2452 3926 2504
rect 3978 2452 3992 2504
rect 3912 2438 3992 2452
rect 428 2204 508 2218
rect 428 2152 442 2204
rect 494 2152 508 2204
rect 428 2138 508 2152
rect 884 2204 964 2218
rect 884 2152 898 2204
rect 950 2152 964 2204
rect 884 2138 964 2152
rect 1340 2204 1420 2218
rect 1340 2152 1354 2204
rect 1406 2152 1420 2204
rect 1340 2138 1420 2152
rect 1796 2204 1876 2218
rect 1796 2152 1810 2204
rect 1862 2152 1876 2204
rect 1796 2138 1876 2152
rect 2252 2204 2332 2218
rect 2252 2152 2266 2204
rect 2318 2152 2332 2204
rect 2252 2138 2332 2152
rect 2708 2204 2788 2218
rect 2708 2152 2722 2204
rect 2774 2152 2788 2204
rect 2708 2138 2788 2152
rect 3164 2204 3244 2218
rect 3164 2152 3178 2204
rect 3230 2152 3244 2204
rect 3164 2138 3244 2152
rect 3620 2204 3700 2218
rect 3620 2152 3634 2204
rect 3686 2152 3700 2204
rect 3620 2138 3700 2152
rect 4110 1878 4156 2938
rect 4368 1878 4414 2938
rect 5308 2204 5388 2218
rect 5308 2152 5322 2204
rect 5374 2152 5388 2204
rect -40 1864 4460 1878
rect -40 1855 20 1864
rect 260 1855 4460 1864
rect -40 1821 -20 1855
rect 4440 1821 4460 1855
rect -40 1812 20 1821
rect 260 1812 4460 1821
rect -40 1798 4460 1812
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
rect 3780 6897 3832 6949
rect 4236 6897 4288 6949
rect 5922 6897 5974 6949
rect 3926 5290 3978 5342
rect 5722 5290 5774 5342
rect 4382 4990 4434 5042
rect 3668 4693 3908 4702
rect 3668 4659 3908 4693
rect 3668 4650 3908 4659
rect 132 4250 184 4302
rect 4236 4250 4288 4302
rect 1044 3950 1096 4002
rect 588 3650 640 3702
rect 1500 3950 1552 4002
rect 2412 3950 2464 4002
rect 1956 3650 2008 3702
rect 3780 3950 3832 4002
rect 2868 3650 2920 3702
rect 3324 3650 3376 3702
rect 5522 4250 5574 4302
rect 734 2752 786 2804
rect 1190 2452 1242 2504
rect 1646 2452 1698 2504
rect 2102 2752 2154 2804
rect 2558 2452 2610 2504
rect 3014 2752 3066 2804
rect 3470 2752 3522 2804
rect 3926 2452 3978 2504
rect 442 2152 494 2204
rect 898 2152 950 2204
rect 1354 2152 1406 2204
rect 1810 2152 1862 2204
rect 2266 2152 2318 2204
rect 2722 2152 2774 2204
rect 3178 2152 3230 2204
rect 3634 2152 3686 2204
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
rect 3766 6949 3846 6963
rect 3766 6943 3780 6949
rect 3690 6903 3780 6943
rect 3766 6897 3780 6903
rect 3832 6943 3846 6949
rect 4222 6949 4302 6963
rect 4222 6943 4236 6949
rect 3832 6903 4236 6943
rect 3832 6897 3846 6903
rect 3766 6883 3846 6897
rect 4222 6897 4236 6903
rect 4288 6943 4302 6949
rect 5908 6949 5988 6963
rect 5908 6943 5922 6949
rect 4288 6903 5922 6943
rect 4288 6897 4302 6903
rect 4222 6883 4302 6897
rect 5908 6897 5922 6903
rect 5974 6943 5988 6949
rect 5974 6903 6248 6943
rect 5974 6897 5988 6903
rect 5908 6883 5988 6897
rect 3912 5342 3992 5356
rect 3912 5336 3926 5342
rect 3892 5296 3926 5336
rect 3912 5290 3926 5296
rect 3978 5336 3992 5342
rect 5708 5342 5788 5356
rect 5708 5336 5722 5342
rect 3978 5296 5722 5336
rect 3978 5290 3992 5296
rect 3912 5276 3992 5290
rect 5708 5290 5722 5296
rect 5774 5336 5788 5342
rect 5774 5296 6248 5336
rect 5774 5290 5788 5296
rect 5708 5276 5788 5290
rect 4368 5042 4448 5056
rect 4368 5036 4382 5042
rect 4348 4996 4382 5036
rect 4368 4990 4382 4996
rect 4434 5036 4448 5042
rect 5908 5042 5988 5056
rect 5908 5036 5922 5042
rect 4434 4996 5922 5036
rect 4434 4990 4448 4996
rect 4368 4976 4448 4990
rect 5908 4990 5922 4996
rect 5974 5036 5988 5042
rect 5974 4996 6248 5036
rect 5974 4990 5988 4996
rect 5908 4976 5988 4990
rect -100 4702 6248 4716
rect -100 4650 3668 4702
rect 3908 4650 6248 4702
rect -100 4636 6248 4650
rect -100 4302 6248 4316
rect -100 4250 132 4302
rect 184 4250 4236 4302
rect 4288 4250 5522 4302
rect 5574 4250 6248 4302
rect -100 4236 6248 4250
rect 1030 4002 1110 4016
rect 1030 3996 1044 4002
rect 954 3956 1044 3996
rect 1030 3950 1044 3956
rect 1096 3996 1110 4002
rect 1486 4002 1566 4016
rect 1486 3996 1500 4002
rect 1096 3956 1500 3996
rect 1096 3950 1110 3956
rect 1030 3936 1110 3950
rect 1486 3950 1500 3956
rect 1552 3996 1566 4002
rect 2398 4002 2478 4016
rect 2398 3996 2412 4002
rect 1552 3956 2412 3996
rect 1552 3950 1566 3956
rect 1486 3936 1566 3950
rect 2398 3950 2412 3956
rect 2464 3996 2478 4002
rect 3766 4002 3846 4016
rect 3766 3996 3780 4002
rect 2464 3956 3780 3996
rect 2464 3950 2478 3956
rect 2398 3936 2478 3950
rect 3766 3950 3780 3956
rect 3832 3996 3846 4002
rect 3832 3956 6248 3996
rect 3832 3950 3846 3956
rect 3766 3936 3846 3950
rect 574 3702 654 3716
rect 574 3696 588 3702
rect 498 3656 588 3696
rect 574 3650 588 3656
rect 640 3696 654 3702
rect 1942 3702 2022 3716
rect 1942 3696 1956 3702
rect 640 3656 1956 3696
rect 640 3650 654 3656
rect 574 3636 654 3650
rect 1942 3650 1956 3656
rect 2008 3696 2022 3702
rect 2854 3702 2934 3716
rect 2854 3696 2868 3702
rect 2008 3656 2868 3696
rect 2008 3650 2022 3656
rect 1942 3636 2022 3650
rect 2854 3650 2868 3656
rect 2920 3696 2934 3702
rect 3310 3702 3390 3716
rect 3310 3696 3324 3702
rect 2920 3656 3324 3696
rect 2920 3650 2934 3656
rect 2854 3636 2934 3650
rect 3310 3650 3324 3656
rect 3376 3696 3390 3702
rect 3376 3656 6248 3696
rect 3376 3650 3390 3656
rect 3310 3636 3390 3650
rect 720 2804 800 2818
rect 720 2798 734 2804
rect 700 2758 734 2798
rect 720 2752 734 2758
rect 786 2798 800 2804
rect 2088 2804 2168 2818
rect 2088 2798 2102 2804
rect 786 2758 2102 2798
rect 786 2752 800 2758
rect 720 2738 800 2752
rect 2088 2752 2102 2758
rect 2154 2798 2168 2804
rect 3000 2804 3080 2818
rect 3000 2798 3014 2804
rect 2154 2758 3014 2798
rect 2154 2752 2168 2758
rect 2088 2738 2168 2752
rect 3000 2752 3014 2758
rect 3066 2798 3080 2804
rect 3456 2804 3536 2818
rect 3456 2798 3470 2804
rect 3066 2758 3470 2798
rect 3066 2752 3080 2758
rect 3000 2738 3080 2752
rect 3456 2752 3470 2758
rect 3522 2798 3536 2804
rect 5708 2804 5788 2818
rect 5708 2798 5722 2804
rect 3522 2758 5722 2798
rect 3522 2752 3536 2758
rect 3456 2738 3536 2752
rect 5708 2752 5722 2758
rect 5774 2798 5788 2804
rect 5774 2758 6248 2798
rect 5774 2752 5788 2758
rect 5708 2738 5788 2752
rect 1176 2504 1256 2518
rect 1176 2498 1190 2504
rect 1156 2458 1190 2498
rect 1176 2452 1190 2458
rect 1242 2498 1256 2504
rect 1632 2504 1712 2518
rect 1632 2498 1646 2504
rect 1242 2458 1646 2498
rect 1242 2452 1256 2458
rect 1176 2438 1256 2452
rect 1632 2452 1646 2458
rect 1698 2498 1712 2504
rect 2544 2504 2624 2518
rect 2544 2498 2558 2504
rect 1698 2458 2558 2498
rect 1698 2452 1712 2458
rect 1632 2438 1712 2452
rect 2544 2452 2558 2458
rect 2610 2498 2624 2504
rect 3912 2504 3992 2518
rect 3912 2498 3926 2504
rect 2610 2458 3926 2498
rect 2610 2452 2624 2458
rect 2544 2438 2624 2452
rect 3912 2452 3926 2458
rect 3978 2498 3992 2504
rect 5908 2504 5988 2518
rect 5908 2498 5922 2504
rect 3978 2458 5922 2498
rect 3978 2452 3992 2458
rect 3912 2438 3992 2452
rect 5908 2452 5922 2458
rect 5974 2498 5988 2504
rect 5974 2458 6248 2498
rect 5974 2452 5988 2458
rect 5908 2438 5988 2452
rect 428 2204 508 2218
rect 428 2152 442 2204
rect 494 2198 508 2204
rect 884 2204 964 2218
rect 884 2198 898 2204
rect 494 2158 898 2198
rect 494 2152 508 2158
rect 428 2138 508 2152
rect 884 2152 898 2158
rect 950 2198 964 2204
rect 1340 2204 1420 2218
rect 1340 2198 1354 2204
rect 950 2158 1354 2198
rect 950 2152 964 2158
rect 884 2138 964 2152
rect 1340 2152 1354 2158
rect 1406 2198 1420 2204
rect 1796 2204 1876 2218
rect 1796 2198 1810 2204
rect 1406 2158 1810 2198
rect 1406 2152 1420 2158
rect 1340 2138 1420 2152
rect 1796 2152 1810 2158
rect 1862 2198 1876 2204
rect 2252 2204 2332 2218
rect 2252 2198 2266 2204
rect 1862 2158 2266 2198
rect 1862 2152 1876 2158
rect 1796 2138 1876 2152
rect 2252 2152 2266 2158
rect 2318 2198 2332 2204
rect 2708 2204 2788 2218
rect 2708 2198 2722 2204
rect 2318 2158 2722 2198
rect 2318 2152 2332 2158
rect 2252 2138 2332 2152
rect 2708 2152 2722 2158
rect 2774 2198 2788 2204
rect 3164 2204 3244 2218
rect 3164 2198 3178 2204
rect 2774 2158 3178 2198
rect 2774 2152 2788 2158
rect 2708 2138 2788 2152
rect 3164 2152 3178 2158
rect 3230 2198 3244 2204
rect 3620 2204 3700 2218
rect 3620 2198 3634 2204
rect 3230 2158 3634 2198
rect 3230 2152 3244 2158
rect 3164 2138 3244 2152
rect 3620 2152 3634 2158
rect 3686 2198 3700 2204
rect 5308 2204 5388 2218
rect 5308 2198 5322 2204
rect 3686 2158 5322 2198
rect 3686 2152 3700 2158
rect 3620 2138 3700 2152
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
transform 1 0 4262 0 1 3219
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN1_1
timestamp 0
transform 1 0 614 0 1 3219
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN1_2
timestamp 0
transform 1 0 1982 0 1 3219
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN1_3
timestamp 0
transform 1 0 2894 0 1 3219
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN1_4
timestamp 0
transform 1 0 3350 0 1 3219
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN2_1
timestamp 0
transform 1 0 1070 0 1 3219
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN2_2
timestamp 0
transform 1 0 1526 0 1 3219
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN2_3
timestamp 0
transform 1 0 2438 0 1 3219
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN2_4
timestamp 0
transform 1 0 3806 0 1 3219
box -158 -307 158 307
use sky130_fd_pr__pfet_01v8_CC7TQX  XMP1_1
timestamp 0
transform 1 0 3806 0 1 6112
box -194 -698 194 664
use sky130_fd_pr__pfet_01v8_CC7TQX  XMP2_1
timestamp 0
transform 1 0 4262 0 1 6112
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
string hk_order_pair DABBABAABD
string hk_ports vdd 23.38 vss -2.5 inp 18.38 inn 19.88 nb 8.19 out 13.89 outd 12.39
string hk_xb 31.24
<< end >>
