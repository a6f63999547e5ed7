magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 4694 5025 7294 5045
rect 7304 5025 9904 5045
rect 2718 4865 10764 5025
rect -386 4845 10764 4865
rect -562 4685 10764 4845
rect -3260 -2220 10764 4685
rect -1320 -2240 9484 -2220
<< nwell >>
rect -200 1478 8252 3238
<< psubdiff >>
rect -60 -903 8224 -860
rect -60 -937 -20 -903
rect 8184 -937 8224 -903
rect -60 -980 8224 -937
<< nsubdiff >>
rect -60 1615 8112 1658
rect -60 1581 -20 1615
rect 8072 1581 8112 1615
rect -60 1538 8112 1581
<< psubdiffcont >>
rect -20 -937 8184 -903
<< nsubdiffcont >>
rect -20 1581 8072 1615
<< locali >>
rect 12 2295 46 2334
rect 12 2244 46 2261
rect 470 2295 504 2334
rect 470 2244 504 2261
rect 668 2295 702 2334
rect 668 2244 702 2261
rect 1126 2295 1160 2334
rect 1126 2244 1160 2261
rect 1324 2295 1358 2334
rect 1324 2244 1358 2261
rect 1782 2295 1816 2334
rect 1782 2244 1816 2261
rect 1980 2295 2014 2334
rect 1980 2244 2014 2261
rect 2438 2295 2472 2334
rect 2438 2244 2472 2261
rect 2636 2295 2670 2334
rect 2636 2244 2670 2261
rect 3094 2295 3128 2334
rect 3094 2244 3128 2261
rect 3292 2295 3326 2334
rect 3292 2244 3326 2261
rect 3750 2295 3784 2334
rect 3750 2244 3784 2261
rect 3948 2295 3982 2334
rect 3948 2244 3982 2261
rect 8006 2295 8040 2334
rect 8006 2244 8040 2261
rect -40 1615 8092 1632
rect -40 1581 -20 1615
rect 8072 1581 8092 1615
rect -40 1564 8092 1581
rect -40 -903 8204 -886
rect -40 -937 -20 -903
rect 8184 -937 8204 -903
rect -40 -954 8204 -937
<< viali >>
rect 12 2261 46 2295
rect 470 2261 504 2295
rect 668 2261 702 2295
rect 1126 2261 1160 2295
rect 1324 2261 1358 2295
rect 1782 2261 1816 2295
rect 1980 2261 2014 2295
rect 2438 2261 2472 2295
rect 2636 2261 2670 2295
rect 3094 2261 3128 2295
rect 3292 2261 3326 2295
rect 3750 2261 3784 2295
rect 3948 2261 3982 2295
rect 8006 2261 8040 2295
rect -20 1581 8072 1615
rect -20 -937 8184 -903
<< metal1 >>
rect 5954 3771 6034 3785
rect 5954 3745 5968 3771
rect 3998 3719 5968 3745
rect 6020 3745 6034 3771
rect 8564 3771 8644 3785
rect 6020 3719 7990 3745
rect 874 3591 954 3605
rect 874 3565 888 3591
rect 718 3539 888 3565
rect 940 3565 954 3591
rect 1530 3591 1610 3605
rect 1530 3565 1544 3591
rect 940 3539 1110 3565
rect 218 3411 298 3425
rect 218 3385 232 3411
rect 62 3359 232 3385
rect 284 3385 298 3411
rect 284 3359 454 3385
rect 62 3215 454 3359
rect 718 3215 1110 3539
rect 1374 3539 1544 3565
rect 1596 3565 1610 3591
rect 2186 3591 2266 3605
rect 2186 3565 2200 3591
rect 1596 3539 1766 3565
rect 1374 3215 1766 3539
rect 2030 3539 2200 3565
rect 2252 3565 2266 3591
rect 2842 3591 2922 3605
rect 2842 3565 2856 3591
rect 2252 3539 2422 3565
rect 2030 3215 2422 3539
rect 2686 3539 2856 3565
rect 2908 3565 2922 3591
rect 2908 3539 3078 3565
rect 2686 3215 3078 3539
rect 3498 3411 3578 3425
rect 3498 3385 3512 3411
rect 3342 3359 3512 3385
rect 3564 3385 3578 3411
rect 3564 3359 3734 3385
rect 3342 3215 3734 3359
rect 3998 2499 7990 3719
rect 8564 3719 8578 3771
rect 8630 3719 8644 3771
rect 8364 3591 8444 3605
rect 8364 3539 8378 3591
rect 8430 3539 8444 3591
rect -1825 2399 -1375 2479
rect -1025 2399 -575 2479
rect 0 2295 58 2307
rect 0 2261 12 2295
rect 46 2261 58 2295
rect 0 1638 58 2261
rect 458 2295 516 2307
rect 458 2261 470 2295
rect 504 2261 516 2295
rect 458 1638 516 2261
rect 656 2295 714 2307
rect 656 2261 668 2295
rect 702 2261 714 2295
rect 656 1638 714 2261
rect 1114 2295 1172 2307
rect 1114 2261 1126 2295
rect 1160 2261 1172 2295
rect 1114 2218 1172 2261
rect 1312 2295 1370 2307
rect 1312 2261 1324 2295
rect 1358 2261 1370 2295
rect 1114 2204 1194 2218
rect 1114 2152 1128 2204
rect 1180 2152 1194 2204
rect 1114 2138 1194 2152
rect 1312 1638 1370 2261
rect 1770 2295 1828 2307
rect 1770 2261 1782 2295
rect 1816 2261 1828 2295
rect 1770 2038 1828 2261
rect 1968 2295 2026 2307
rect 1968 2261 1980 2295
rect 2014 2261 2026 2295
rect 1770 2024 1850 2038
rect 1770 1972 1784 2024
rect 1836 1972 1850 2024
rect 1770 1958 1850 1972
rect 1968 1638 2026 2261
rect 2426 2295 2484 2307
rect 2426 2261 2438 2295
rect 2472 2261 2484 2295
rect 2426 2038 2484 2261
rect 2624 2295 2682 2307
rect 2624 2261 2636 2295
rect 2670 2261 2682 2295
rect 2426 2024 2506 2038
rect 2426 1972 2440 2024
rect 2492 1972 2506 2024
rect 2426 1958 2506 1972
rect 2624 1638 2682 2261
rect 3082 2295 3140 2307
rect 3082 2261 3094 2295
rect 3128 2261 3140 2295
rect 3082 2218 3140 2261
rect 3280 2295 3338 2307
rect 3280 2261 3292 2295
rect 3326 2261 3338 2295
rect 3082 2204 3162 2218
rect 3082 2152 3096 2204
rect 3148 2152 3162 2204
rect 3082 2138 3162 2152
rect 3280 1638 3338 2261
rect 3738 2295 3796 2307
rect 3738 2261 3750 2295
rect 3784 2261 3796 2295
rect 3738 1638 3796 2261
rect 3936 2295 3994 2307
rect 3936 2261 3948 2295
rect 3982 2261 3994 2295
rect 3936 1638 3994 2261
rect 7994 2295 8052 2307
rect 7994 2261 8006 2295
rect 8040 2261 8052 2295
rect 7994 1858 8052 2261
rect 8364 2204 8444 3539
rect 8364 2152 8378 2204
rect 8430 2152 8444 2204
rect 7994 1844 8074 1858
rect 7994 1792 8008 1844
rect 8060 1792 8074 1844
rect 7994 1778 8074 1792
rect -40 1624 8092 1638
rect -40 1615 20 1624
rect 260 1615 8092 1624
rect -40 1581 -20 1615
rect 8072 1581 8092 1615
rect -40 1572 20 1581
rect 260 1572 8092 1581
rect -40 1558 8092 1572
rect 7966 1224 8046 1238
rect 7966 1198 7980 1224
rect 7910 1172 7980 1198
rect 8032 1198 8046 1224
rect 8032 1172 8102 1198
rect 1474 1044 1554 1058
rect 1474 1018 1488 1044
rect 1118 992 1488 1018
rect 1540 1018 1554 1044
rect 2530 1044 2610 1058
rect 2530 1018 2544 1044
rect 1540 992 1910 1018
rect -1840 864 -1760 878
rect -1840 812 -1826 864
rect -1774 812 -1760 864
rect 418 864 498 878
rect 418 838 432 864
rect -1840 421 -1760 812
rect 62 812 432 838
rect 484 838 498 864
rect 484 812 854 838
rect 62 668 854 812
rect 1118 668 1910 992
rect 2174 992 2544 1018
rect 2596 1018 2610 1044
rect 3586 1044 3666 1058
rect 3586 1018 3600 1044
rect 2596 992 2966 1018
rect 2174 668 2966 992
rect 3230 992 3600 1018
rect 3652 1018 3666 1044
rect 4642 1044 4722 1058
rect 4642 1018 4656 1044
rect 3652 992 4022 1018
rect 3230 668 4022 992
rect 4286 992 4656 1018
rect 4708 1018 4722 1044
rect 5698 1044 5778 1058
rect 5698 1018 5712 1044
rect 4708 992 5078 1018
rect 4286 668 5078 992
rect 5342 992 5712 1018
rect 5764 1018 5778 1044
rect 7510 1044 7590 1058
rect 7510 1018 7524 1044
rect 5764 992 6134 1018
rect 5342 668 6134 992
rect 7454 992 7524 1018
rect 7576 1018 7590 1044
rect 7576 992 7646 1018
rect 6754 864 6834 878
rect 6754 838 6768 864
rect 6398 812 6768 838
rect 6820 838 6834 864
rect 6820 812 7190 838
rect 6398 668 7190 812
rect 7454 668 7646 992
rect -1425 0 -975 80
rect -640 -134 -560 421
rect 7910 152 8102 1172
rect -640 -186 -626 -134
rect -574 -186 -560 -134
rect -640 -200 -560 -186
rect 6 -880 52 0
rect 864 -880 910 0
rect 1062 -120 1108 0
rect 1028 -134 1108 -120
rect 1028 -186 1042 -134
rect 1094 -186 1108 -134
rect 1028 -200 1108 -186
rect 1920 -300 1966 0
rect 2118 -120 2164 0
rect 2084 -134 2164 -120
rect 2084 -186 2098 -134
rect 2150 -186 2164 -134
rect 2084 -200 2164 -186
rect 2976 -300 3022 0
rect 1920 -314 2000 -300
rect 1920 -366 1934 -314
rect 1986 -366 2000 -314
rect 1920 -380 2000 -366
rect 2976 -314 3056 -300
rect 2976 -366 2990 -314
rect 3042 -366 3056 -314
rect 2976 -380 3056 -366
rect 3174 -880 3220 0
rect 4032 -480 4078 0
rect 4230 -120 4276 0
rect 4196 -134 4276 -120
rect 4196 -186 4210 -134
rect 4262 -186 4276 -134
rect 4196 -200 4276 -186
rect 5088 -300 5134 0
rect 5286 -120 5332 0
rect 5252 -134 5332 -120
rect 5252 -186 5266 -134
rect 5318 -186 5332 -134
rect 5252 -200 5332 -186
rect 6144 -300 6190 0
rect 5088 -314 5168 -300
rect 5088 -366 5102 -314
rect 5154 -366 5168 -314
rect 5088 -380 5168 -366
rect 6144 -314 6224 -300
rect 6144 -366 6158 -314
rect 6210 -366 6224 -314
rect 6144 -380 6224 -366
rect 4032 -494 4112 -480
rect 4032 -546 4046 -494
rect 4098 -546 4112 -494
rect 4032 -560 4112 -546
rect 6342 -880 6388 0
rect 7200 -880 7246 0
rect 7398 -880 7444 0
rect 7656 -660 7702 0
rect 7656 -674 7736 -660
rect 7656 -726 7670 -674
rect 7722 -726 7736 -674
rect 7656 -740 7736 -726
rect 7854 -880 7900 0
rect 8112 -300 8158 0
rect 8112 -314 8192 -300
rect 8112 -366 8126 -314
rect 8178 -366 8192 -314
rect 8112 -380 8192 -366
rect 8364 -314 8444 2152
rect 8364 -366 8378 -314
rect 8430 -366 8444 -314
rect 8364 -380 8444 -366
rect 8564 2024 8644 3719
rect 8564 1972 8578 2024
rect 8630 1972 8644 2024
rect 8564 1044 8644 1972
rect 9164 3411 9244 3425
rect 9164 3359 9178 3411
rect 9230 3359 9244 3411
rect 8564 992 8578 1044
rect 8630 992 8644 1044
rect 8564 -494 8644 992
rect 8564 -546 8578 -494
rect 8630 -546 8644 -494
rect 8564 -560 8644 -546
rect 8764 1844 8844 1858
rect 8764 1792 8778 1844
rect 8830 1792 8844 1844
rect 8764 1224 8844 1792
rect 9164 1624 9244 3359
rect 9164 1572 9178 1624
rect 9230 1572 9244 1624
rect 9164 1558 9244 1572
rect 8764 1172 8778 1224
rect 8830 1172 8844 1224
rect 8764 -674 8844 1172
rect 8764 -726 8778 -674
rect 8830 -726 8844 -674
rect 8764 -740 8844 -726
rect 8964 864 9044 878
rect 8964 812 8978 864
rect 9030 812 9044 864
rect -40 -894 8204 -880
rect -40 -903 20 -894
rect 260 -903 8204 -894
rect -40 -937 -20 -903
rect 8184 -937 8204 -903
rect -40 -946 20 -937
rect 260 -946 8204 -937
rect -40 -960 8204 -946
rect 8964 -894 9044 812
rect 8964 -946 8978 -894
rect 9030 -946 9044 -894
rect 8964 -960 9044 -946
<< via1 >>
rect 5968 3719 6020 3771
rect 888 3539 940 3591
rect 232 3359 284 3411
rect 1544 3539 1596 3591
rect 2200 3539 2252 3591
rect 2856 3539 2908 3591
rect 3512 3359 3564 3411
rect 8578 3719 8630 3771
rect 8378 3539 8430 3591
rect 1128 2152 1180 2204
rect 1784 1972 1836 2024
rect 2440 1972 2492 2024
rect 3096 2152 3148 2204
rect 8378 2152 8430 2204
rect 8008 1792 8060 1844
rect 20 1615 260 1624
rect 20 1581 260 1615
rect 20 1572 260 1581
rect 7980 1172 8032 1224
rect 1488 992 1540 1044
rect -1826 812 -1774 864
rect 432 812 484 864
rect 2544 992 2596 1044
rect 3600 992 3652 1044
rect 4656 992 4708 1044
rect 5712 992 5764 1044
rect 7524 992 7576 1044
rect 6768 812 6820 864
rect -626 -186 -574 -134
rect 1042 -186 1094 -134
rect 2098 -186 2150 -134
rect 1934 -366 1986 -314
rect 2990 -366 3042 -314
rect 4210 -186 4262 -134
rect 5266 -186 5318 -134
rect 5102 -366 5154 -314
rect 6158 -366 6210 -314
rect 4046 -546 4098 -494
rect 7670 -726 7722 -674
rect 8126 -366 8178 -314
rect 8378 -366 8430 -314
rect 8578 1972 8630 2024
rect 9178 3359 9230 3411
rect 8578 992 8630 1044
rect 8578 -546 8630 -494
rect 8778 1792 8830 1844
rect 9178 1572 9230 1624
rect 8778 1172 8830 1224
rect 8778 -726 8830 -674
rect 8978 812 9030 864
rect 20 -903 260 -894
rect 20 -937 260 -903
rect 20 -946 260 -937
rect 8978 -946 9030 -894
<< metal2 >>
rect 5954 3771 6034 3785
rect 5954 3765 5968 3771
rect 3978 3725 5968 3765
rect 5954 3719 5968 3725
rect 6020 3765 6034 3771
rect 8564 3771 8644 3785
rect 8564 3765 8578 3771
rect 6020 3725 8578 3765
rect 6020 3719 6034 3725
rect 5954 3705 6034 3719
rect 8564 3719 8578 3725
rect 8630 3765 8644 3771
rect 8630 3725 9504 3765
rect 8630 3719 8644 3725
rect 8564 3705 8644 3719
rect 874 3591 954 3605
rect 874 3585 888 3591
rect 698 3545 888 3585
rect 874 3539 888 3545
rect 940 3585 954 3591
rect 1530 3591 1610 3605
rect 1530 3585 1544 3591
rect 940 3545 1544 3585
rect 940 3539 954 3545
rect 874 3525 954 3539
rect 1530 3539 1544 3545
rect 1596 3585 1610 3591
rect 2186 3591 2266 3605
rect 2186 3585 2200 3591
rect 1596 3545 2200 3585
rect 1596 3539 1610 3545
rect 1530 3525 1610 3539
rect 2186 3539 2200 3545
rect 2252 3585 2266 3591
rect 2842 3591 2922 3605
rect 2842 3585 2856 3591
rect 2252 3545 2856 3585
rect 2252 3539 2266 3545
rect 2186 3525 2266 3539
rect 2842 3539 2856 3545
rect 2908 3585 2922 3591
rect 8364 3591 8444 3605
rect 8364 3585 8378 3591
rect 2908 3545 8378 3585
rect 2908 3539 2922 3545
rect 2842 3525 2922 3539
rect 8364 3539 8378 3545
rect 8430 3585 8444 3591
rect 8430 3545 9504 3585
rect 8430 3539 8444 3545
rect 8364 3525 8444 3539
rect -2000 3411 9504 3425
rect -2000 3359 232 3411
rect 284 3359 3512 3411
rect 3564 3359 9178 3411
rect 9230 3359 9504 3411
rect -2000 3345 9504 3359
rect 1114 2204 1194 2218
rect 1114 2198 1128 2204
rect 1094 2158 1128 2198
rect 1114 2152 1128 2158
rect 1180 2198 1194 2204
rect 3082 2204 3162 2218
rect 3082 2198 3096 2204
rect 1180 2158 3096 2198
rect 1180 2152 1194 2158
rect 1114 2138 1194 2152
rect 3082 2152 3096 2158
rect 3148 2198 3162 2204
rect 8364 2204 8444 2218
rect 8364 2198 8378 2204
rect 3148 2158 8378 2198
rect 3148 2152 3162 2158
rect 3082 2138 3162 2152
rect 8364 2152 8378 2158
rect 8430 2198 8444 2204
rect 8430 2158 9504 2198
rect 8430 2152 8444 2158
rect 8364 2138 8444 2152
rect 1770 2024 1850 2038
rect 1770 2018 1784 2024
rect 1750 1978 1784 2018
rect 1770 1972 1784 1978
rect 1836 2018 1850 2024
rect 2426 2024 2506 2038
rect 2426 2018 2440 2024
rect 1836 1978 2440 2018
rect 1836 1972 1850 1978
rect 1770 1958 1850 1972
rect 2426 1972 2440 1978
rect 2492 2018 2506 2024
rect 8564 2024 8644 2038
rect 8564 2018 8578 2024
rect 2492 1978 8578 2018
rect 2492 1972 2506 1978
rect 2426 1958 2506 1972
rect 8564 1972 8578 1978
rect 8630 2018 8644 2024
rect 8630 1978 9504 2018
rect 8630 1972 8644 1978
rect 8564 1958 8644 1972
rect 7994 1844 8074 1858
rect 7994 1838 8008 1844
rect 7974 1798 8008 1838
rect 7994 1792 8008 1798
rect 8060 1838 8074 1844
rect 8764 1844 8844 1858
rect 8764 1838 8778 1844
rect 8060 1798 8778 1838
rect 8060 1792 8074 1798
rect 7994 1778 8074 1792
rect 8764 1792 8778 1798
rect 8830 1838 8844 1844
rect 8830 1798 9504 1838
rect 8830 1792 8844 1798
rect 8764 1778 8844 1792
rect -2000 1624 9504 1638
rect -2000 1572 20 1624
rect 260 1572 9178 1624
rect 9230 1572 9504 1624
rect -2000 1558 9504 1572
rect 7966 1224 8046 1238
rect 7966 1218 7980 1224
rect 7890 1178 7980 1218
rect 7966 1172 7980 1178
rect 8032 1218 8046 1224
rect 8764 1224 8844 1238
rect 8764 1218 8778 1224
rect 8032 1178 8778 1218
rect 8032 1172 8046 1178
rect 7966 1158 8046 1172
rect 8764 1172 8778 1178
rect 8830 1218 8844 1224
rect 8830 1178 9504 1218
rect 8830 1172 8844 1178
rect 8764 1158 8844 1172
rect 1474 1044 1554 1058
rect 1474 1038 1488 1044
rect 1098 998 1488 1038
rect 1474 992 1488 998
rect 1540 1038 1554 1044
rect 2530 1044 2610 1058
rect 2530 1038 2544 1044
rect 1540 998 2544 1038
rect 1540 992 1554 998
rect 1474 978 1554 992
rect 2530 992 2544 998
rect 2596 1038 2610 1044
rect 3586 1044 3666 1058
rect 3586 1038 3600 1044
rect 2596 998 3600 1038
rect 2596 992 2610 998
rect 2530 978 2610 992
rect 3586 992 3600 998
rect 3652 1038 3666 1044
rect 4642 1044 4722 1058
rect 4642 1038 4656 1044
rect 3652 998 4656 1038
rect 3652 992 3666 998
rect 3586 978 3666 992
rect 4642 992 4656 998
rect 4708 1038 4722 1044
rect 5698 1044 5778 1058
rect 5698 1038 5712 1044
rect 4708 998 5712 1038
rect 4708 992 4722 998
rect 4642 978 4722 992
rect 5698 992 5712 998
rect 5764 1038 5778 1044
rect 7510 1044 7590 1058
rect 7510 1038 7524 1044
rect 5764 998 7524 1038
rect 5764 992 5778 998
rect 5698 978 5778 992
rect 7510 992 7524 998
rect 7576 1038 7590 1044
rect 8564 1044 8644 1058
rect 8564 1038 8578 1044
rect 7576 998 8578 1038
rect 7576 992 7590 998
rect 7510 978 7590 992
rect 8564 992 8578 998
rect 8630 1038 8644 1044
rect 8630 998 9504 1038
rect 8630 992 8644 998
rect 8564 978 8644 992
rect -2000 864 9504 878
rect -2000 812 -1826 864
rect -1774 812 432 864
rect 484 812 6768 864
rect 6820 812 8978 864
rect 9030 812 9504 864
rect -2000 798 9504 812
rect -640 -134 -560 -120
rect -640 -140 -626 -134
rect -660 -180 -626 -140
rect -640 -186 -626 -180
rect -574 -140 -560 -134
rect 1028 -134 1108 -120
rect 1028 -140 1042 -134
rect -574 -180 1042 -140
rect -574 -186 -560 -180
rect -640 -200 -560 -186
rect 1028 -186 1042 -180
rect 1094 -140 1108 -134
rect 2084 -134 2164 -120
rect 2084 -140 2098 -134
rect 1094 -180 2098 -140
rect 1094 -186 1108 -180
rect 1028 -200 1108 -186
rect 2084 -186 2098 -180
rect 2150 -140 2164 -134
rect 4196 -134 4276 -120
rect 4196 -140 4210 -134
rect 2150 -180 4210 -140
rect 2150 -186 2164 -180
rect 2084 -200 2164 -186
rect 4196 -186 4210 -180
rect 4262 -140 4276 -134
rect 5252 -134 5332 -120
rect 5252 -140 5266 -134
rect 4262 -180 5266 -140
rect 4262 -186 4276 -180
rect 4196 -200 4276 -186
rect 5252 -186 5266 -180
rect 5318 -140 5332 -134
rect 5318 -180 9504 -140
rect 5318 -186 5332 -180
rect 5252 -200 5332 -186
rect 1920 -314 2000 -300
rect 1920 -320 1934 -314
rect 1900 -360 1934 -320
rect 1920 -366 1934 -360
rect 1986 -320 2000 -314
rect 2976 -314 3056 -300
rect 2976 -320 2990 -314
rect 1986 -360 2990 -320
rect 1986 -366 2000 -360
rect 1920 -380 2000 -366
rect 2976 -366 2990 -360
rect 3042 -320 3056 -314
rect 5088 -314 5168 -300
rect 5088 -320 5102 -314
rect 3042 -360 5102 -320
rect 3042 -366 3056 -360
rect 2976 -380 3056 -366
rect 5088 -366 5102 -360
rect 5154 -320 5168 -314
rect 6144 -314 6224 -300
rect 6144 -320 6158 -314
rect 5154 -360 6158 -320
rect 5154 -366 5168 -360
rect 5088 -380 5168 -366
rect 6144 -366 6158 -360
rect 6210 -320 6224 -314
rect 8112 -314 8192 -300
rect 8112 -320 8126 -314
rect 6210 -360 8126 -320
rect 6210 -366 6224 -360
rect 6144 -380 6224 -366
rect 8112 -366 8126 -360
rect 8178 -320 8192 -314
rect 8364 -314 8444 -300
rect 8364 -320 8378 -314
rect 8178 -360 8378 -320
rect 8178 -366 8192 -360
rect 8112 -380 8192 -366
rect 8364 -366 8378 -360
rect 8430 -320 8444 -314
rect 8430 -360 9504 -320
rect 8430 -366 8444 -360
rect 8364 -380 8444 -366
rect 4032 -494 4112 -480
rect 4032 -500 4046 -494
rect 4012 -540 4046 -500
rect 4032 -546 4046 -540
rect 4098 -500 4112 -494
rect 8564 -494 8644 -480
rect 8564 -500 8578 -494
rect 4098 -540 8578 -500
rect 4098 -546 4112 -540
rect 4032 -560 4112 -546
rect 8564 -546 8578 -540
rect 8630 -500 8644 -494
rect 8630 -540 9504 -500
rect 8630 -546 8644 -540
rect 8564 -560 8644 -546
rect 7656 -674 7736 -660
rect 7656 -680 7670 -674
rect 7636 -720 7670 -680
rect 7656 -726 7670 -720
rect 7722 -680 7736 -674
rect 8764 -674 8844 -660
rect 8764 -680 8778 -674
rect 7722 -720 8778 -680
rect 7722 -726 7736 -720
rect 7656 -740 7736 -726
rect 8764 -726 8778 -720
rect 8830 -680 8844 -674
rect 8830 -720 9504 -680
rect 8830 -726 8844 -720
rect 8764 -740 8844 -726
rect -2000 -894 9504 -880
rect -2000 -946 20 -894
rect 260 -946 8978 -894
rect 9030 -946 9504 -894
rect -2000 -960 9504 -946
use sky130_fd_pr__res_high_po_0p35_7HRHLM  R1_0
timestamp 0
transform 1 0 -1800 0 1 1410
box -35 -1416 35 1416
use sky130_fd_pr__res_high_po_0p35_7HRHLM  R1_1
timestamp 0
transform 1 0 -1400 0 1 1410
box -35 -1416 35 1416
use sky130_fd_pr__res_high_po_0p35_7HRHLM  R1_2
timestamp 0
transform 1 0 -1000 0 1 1410
box -35 -1416 35 1416
use sky130_fd_pr__res_high_po_0p35_7HRHLM  R1_3
timestamp 0
transform 1 0 -600 0 1 1410
box -35 -1416 35 1416
use sky130_fd_pr__nfet_01v8_QT8BJB  XMB1_1
timestamp 0
transform 1 0 3626 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  XMB2_1
timestamp 0
transform 1 0 1514 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  XMB2_2
timestamp 0
transform 1 0 2570 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  XMB2_3
timestamp 0
transform 1 0 4682 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  XMB2_4
timestamp 0
transform 1 0 5738 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  XMD_1
timestamp 0
transform 1 0 458 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  XMD_2
timestamp 0
transform 1 0 6794 0 1 331
box -458 -357 458 357
use sky130_fd_pr__pfet_01v8_6579WJ  XMD_3
timestamp 0
transform 1 0 258 0 1 2774
box -294 -498 294 464
use sky130_fd_pr__pfet_01v8_6579WJ  XMD_4
timestamp 0
transform 1 0 3538 0 1 2774
box -294 -498 294 464
use sky130_fd_pr__pfet_01v8_6579WJ  XMP1_1
timestamp 0
transform 1 0 914 0 1 2774
box -294 -498 294 464
use sky130_fd_pr__pfet_01v8_6579WJ  XMP1_2
timestamp 0
transform 1 0 2882 0 1 2774
box -294 -498 294 464
use sky130_fd_pr__pfet_01v8_6579WJ  XMP2_1
timestamp 0
transform 1 0 1570 0 1 2774
box -294 -498 294 464
use sky130_fd_pr__pfet_01v8_6579WJ  XMP2_2
timestamp 0
transform 1 0 2226 0 1 2774
box -294 -498 294 464
use sky130_fd_pr__pfet_01v8_T7L577  XMS1_1
timestamp 0
transform 1 0 5994 0 1 2416
box -2094 -140 2094 106
use sky130_fd_pr__nfet_01v8_6L48R2  XMS2_1
timestamp 0
transform 1 0 7550 0 1 331
box -158 -357 158 357
use sky130_fd_pr__nfet_01v8_C9ZXRV  XMS3_1
timestamp 0
transform 1 0 8006 0 1 73
box -158 -99 158 99
<< labels >>
flabel metal2 9424 1558 9504 1638 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 9424 -960 9504 -880 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 9424 -540 9504 -500 0 FreeSans 320 0 0 0 nb
port 3 nsew
flabel metal2 9424 -180 9504 -140 0 FreeSans 320 0 0 0 sr
flabel metal2 9424 -360 9504 -320 0 FreeSans 320 0 0 0 pb
flabel metal2 9424 -720 9504 -680 0 FreeSans 320 0 0 0 s
<< properties >>
string hk_order_n DBBABBDSS
string hk_order_p DABBADS
string hk_ports vdd 7.989999999999999 vss -4.6000000000000005 nb -2.6
string hk_res 4 x 10.000
string hk_xb 47.52
<< end >>
