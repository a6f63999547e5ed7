magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1460 7050 5810 7070
rect -1460 7030 6542 7050
rect -1460 1016 7402 7030
rect -1360 -1860 7402 1016
rect -1320 -1880 3292 -1860
<< nwell >>
rect -200 2276 4550 5810
<< psubdiff >>
rect -60 655 4462 698
rect -60 621 -20 655
rect 4422 621 4462 655
rect -60 578 4462 621
rect -60 -543 2032 -500
rect -60 -577 -20 -543
rect 1992 -577 2032 -543
rect -60 -620 2032 -577
<< nsubdiff >>
rect -60 4400 3088 4443
rect -60 4366 -20 4400
rect 3048 4366 3088 4400
rect -60 4323 3088 4366
rect -60 2413 4410 2456
rect -60 2379 -20 2413
rect 4370 2379 4410 2413
rect -60 2336 4410 2379
<< psubdiffcont >>
rect -20 621 4422 655
rect -20 -577 1992 -543
<< nsubdiffcont >>
rect -20 4366 3048 4400
rect -20 2379 4370 2413
<< locali >>
rect -40 4400 3068 4417
rect -40 4366 -20 4400
rect 3048 4366 3068 4400
rect -40 4349 3068 4366
rect -40 2413 4390 2430
rect -40 2379 -20 2413
rect 4370 2379 4390 2413
rect -40 2362 4390 2379
rect -40 655 4442 672
rect -40 621 -20 655
rect 4422 621 4442 655
rect -40 604 4442 621
rect -40 -543 2012 -526
rect -40 -577 -20 -543
rect 1992 -577 2012 -543
rect -40 -594 2012 -577
<< viali >>
rect -20 4366 3048 4400
rect -20 2379 4370 2413
rect -20 621 4422 655
rect -20 -577 1992 -543
<< metal1 >>
rect 2374 5776 2454 5790
rect 2374 5750 2388 5776
rect 2318 5724 2388 5750
rect 2440 5750 2454 5776
rect 2830 5776 2910 5790
rect 2830 5750 2844 5776
rect 2440 5724 2510 5750
rect 1018 5596 1098 5610
rect 1018 5570 1032 5596
rect 62 5544 1032 5570
rect 1084 5570 1098 5596
rect 1084 5544 2054 5570
rect 62 5284 2054 5544
rect 2318 5400 2510 5724
rect 2774 5724 2844 5750
rect 2896 5750 2910 5776
rect 5202 5776 5282 5790
rect 2896 5724 2966 5750
rect 2774 5400 2966 5724
rect 5202 5724 5216 5776
rect 5268 5724 5282 5776
rect 5002 5596 5082 5610
rect 5002 5544 5016 5596
rect 5068 5544 5082 5596
rect 6 4423 52 5123
rect 2064 5003 2110 5123
rect 2064 4989 2144 5003
rect 2064 4937 2078 4989
rect 2130 4937 2144 4989
rect 2064 4923 2144 4937
rect 2262 4423 2308 5123
rect 2520 4823 2566 5123
rect 2520 4809 2600 4823
rect 2520 4757 2534 4809
rect 2586 4757 2600 4809
rect 2520 4743 2600 4757
rect 2718 4423 2764 5123
rect 2976 4643 3022 5123
rect 4602 4989 4682 5003
rect 4602 4937 4616 4989
rect 4668 4937 4682 4989
rect 2976 4629 3056 4643
rect 2976 4577 2990 4629
rect 3042 4577 3056 4629
rect 2976 4563 3056 4577
rect -40 4409 3068 4423
rect -40 4400 20 4409
rect 260 4400 3068 4409
rect -40 4366 -20 4400
rect 3048 4366 3068 4400
rect -40 4357 20 4366
rect 260 4357 3068 4366
rect -40 4343 3068 4357
rect 1279 4209 1359 4223
rect 1279 4183 1293 4209
rect 62 4157 1293 4183
rect 1345 4183 1359 4209
rect 2996 4209 3076 4223
rect 2996 4183 3010 4209
rect 1345 4157 2576 4183
rect 62 4013 2576 4157
rect 2840 4157 3010 4183
rect 3062 4183 3076 4209
rect 3852 4209 3932 4223
rect 3852 4183 3866 4209
rect 3062 4157 3232 4183
rect 2840 3613 3232 4157
rect 3496 4157 3866 4183
rect 3918 4183 3932 4209
rect 3918 4157 4288 4183
rect 3496 4013 4288 4157
rect 6 2836 52 3136
rect 264 3016 310 3136
rect 264 3002 344 3016
rect 264 2950 278 3002
rect 330 2950 344 3002
rect 264 2936 344 2950
rect 522 2836 568 3136
rect 780 3016 826 3136
rect 780 3002 860 3016
rect 780 2950 794 3002
rect 846 2950 860 3002
rect 780 2936 860 2950
rect 1038 2836 1084 3136
rect 1296 3016 1342 3136
rect 1296 3002 1376 3016
rect 1296 2950 1310 3002
rect 1362 2950 1376 3002
rect 1296 2936 1376 2950
rect 1554 2836 1600 3136
rect 1812 3016 1858 3136
rect 1812 3002 1892 3016
rect 1812 2950 1826 3002
rect 1878 2950 1892 3002
rect 1812 2936 1892 2950
rect 2070 2836 2116 3136
rect 2328 3016 2374 3136
rect 2328 3002 2408 3016
rect 2328 2950 2342 3002
rect 2394 2950 2408 3002
rect 2328 2936 2408 2950
rect 2586 2836 2632 3136
rect -28 2822 52 2836
rect -28 2770 -14 2822
rect 38 2770 52 2822
rect -28 2756 52 2770
rect 488 2822 568 2836
rect 488 2770 502 2822
rect 554 2770 568 2822
rect 488 2756 568 2770
rect 1004 2822 1084 2836
rect 1004 2770 1018 2822
rect 1070 2770 1084 2822
rect 1004 2756 1084 2770
rect 1520 2822 1600 2836
rect 1520 2770 1534 2822
rect 1586 2770 1600 2822
rect 1520 2756 1600 2770
rect 2036 2822 2116 2836
rect 2036 2770 2050 2822
rect 2102 2770 2116 2822
rect 2036 2756 2116 2770
rect 2552 2822 2632 2836
rect 2552 2770 2566 2822
rect 2618 2770 2632 2822
rect 2552 2756 2632 2770
rect 2784 2436 2830 3136
rect 3242 2656 3288 3136
rect 3242 2642 3322 2656
rect 3242 2590 3256 2642
rect 3308 2590 3322 2642
rect 3242 2576 3322 2590
rect 3440 2436 3486 3136
rect 4298 2436 4344 3136
rect -40 2422 4390 2436
rect -40 2413 20 2422
rect 260 2413 4390 2422
rect -40 2379 -20 2413
rect 4370 2379 4390 2413
rect -40 2370 20 2379
rect 260 2370 4390 2379
rect -40 2356 4390 2370
rect 3748 2022 3828 2036
rect 3748 1996 3762 2022
rect 3692 1970 3762 1996
rect 3814 1996 3828 2022
rect 4204 2022 4284 2036
rect 4204 1996 4218 2022
rect 3814 1970 3884 1996
rect 1705 1842 1785 1856
rect 1705 1816 1719 1842
rect 62 1790 1719 1816
rect 1771 1816 1785 1842
rect 1771 1790 3428 1816
rect 62 1646 3428 1790
rect 3692 1646 3884 1970
rect 4148 1970 4218 1996
rect 4270 1996 4284 2022
rect 4270 1970 4340 1996
rect 4148 1646 4340 1970
rect 4602 1842 4682 4937
rect 4602 1790 4616 1842
rect 4668 1790 4682 1842
rect 6 678 52 1378
rect 864 1258 910 1378
rect 864 1244 944 1258
rect 864 1192 878 1244
rect 930 1192 944 1244
rect 864 1178 944 1192
rect 1722 678 1768 1378
rect 2580 1258 2626 1378
rect 2580 1244 2660 1258
rect 2580 1192 2594 1244
rect 2646 1192 2660 1244
rect 2580 1178 2660 1192
rect 3438 678 3484 1378
rect 3636 678 3682 1378
rect 3894 1078 3940 1378
rect 3894 1064 3974 1078
rect 3894 1012 3908 1064
rect 3960 1012 3974 1064
rect 3894 998 3974 1012
rect 4092 678 4138 1378
rect 4350 898 4396 1378
rect 4350 884 4430 898
rect 4350 832 4364 884
rect 4416 832 4430 884
rect 4350 818 4430 832
rect -40 664 4442 678
rect -40 655 20 664
rect 260 655 4442 664
rect -40 621 -20 655
rect 4422 621 4442 655
rect -40 612 20 621
rect 260 612 4442 621
rect -40 598 4442 612
rect 418 464 498 478
rect 418 438 432 464
rect 62 412 432 438
rect 484 438 498 464
rect 1474 464 1554 478
rect 1474 438 1488 464
rect 484 412 854 438
rect 62 268 854 412
rect 1118 412 1488 438
rect 1540 438 1554 464
rect 4602 464 4682 1790
rect 1540 412 1910 438
rect 1118 268 1910 412
rect 4602 412 4616 464
rect 4668 412 4682 464
rect 6 -520 52 0
rect 864 -120 910 0
rect 864 -134 944 -120
rect 864 -186 878 -134
rect 930 -186 944 -134
rect 864 -200 944 -186
rect 1062 -520 1108 0
rect 1920 -300 1966 0
rect 4602 -134 4682 412
rect 4602 -186 4616 -134
rect 4668 -186 4682 -134
rect 4602 -200 4682 -186
rect 4802 4209 4882 4223
rect 4802 4157 4816 4209
rect 4868 4157 4882 4209
rect 4802 2642 4882 4157
rect 4802 2590 4816 2642
rect 4868 2590 4882 2642
rect 1920 -314 2000 -300
rect 1920 -366 1934 -314
rect 1986 -366 2000 -314
rect 1920 -380 2000 -366
rect 4802 -314 4882 2590
rect 4802 -366 4816 -314
rect 4868 -366 4882 -314
rect 4802 -380 4882 -366
rect 5002 664 5082 5544
rect 5202 4809 5282 5724
rect 5202 4757 5216 4809
rect 5268 4757 5282 4809
rect 5202 1244 5282 4757
rect 5602 4629 5682 4643
rect 5602 4577 5616 4629
rect 5668 4577 5682 4629
rect 5202 1192 5216 1244
rect 5268 1192 5282 1244
rect 5202 1178 5282 1192
rect 5402 3002 5482 3016
rect 5402 2950 5416 3002
rect 5468 2950 5482 3002
rect 5402 2022 5482 2950
rect 5402 1970 5416 2022
rect 5468 1970 5482 2022
rect 5402 1064 5482 1970
rect 5402 1012 5416 1064
rect 5468 1012 5482 1064
rect 5402 998 5482 1012
rect 5602 884 5682 4577
rect 5802 4409 5882 4423
rect 5802 4357 5816 4409
rect 5868 4357 5882 4409
rect 5802 2422 5882 4357
rect 5802 2370 5816 2422
rect 5868 2370 5882 2422
rect 5802 2356 5882 2370
rect 5602 832 5616 884
rect 5668 832 5682 884
rect 5602 818 5682 832
rect 5002 612 5016 664
rect 5068 612 5082 664
rect -40 -534 2012 -520
rect -40 -543 20 -534
rect 260 -543 2012 -534
rect -40 -577 -20 -543
rect 1992 -577 2012 -543
rect -40 -586 20 -577
rect 260 -586 2012 -577
rect -40 -600 2012 -586
rect 5002 -534 5082 612
rect 5002 -586 5016 -534
rect 5068 -586 5082 -534
rect 5002 -600 5082 -586
<< via1 >>
rect 2388 5724 2440 5776
rect 1032 5544 1084 5596
rect 2844 5724 2896 5776
rect 5216 5724 5268 5776
rect 5016 5544 5068 5596
rect 2078 4937 2130 4989
rect 2534 4757 2586 4809
rect 4616 4937 4668 4989
rect 2990 4577 3042 4629
rect 20 4400 260 4409
rect 20 4366 260 4400
rect 20 4357 260 4366
rect 1293 4157 1345 4209
rect 3010 4157 3062 4209
rect 3866 4157 3918 4209
rect 278 2950 330 3002
rect 794 2950 846 3002
rect 1310 2950 1362 3002
rect 1826 2950 1878 3002
rect 2342 2950 2394 3002
rect -14 2770 38 2822
rect 502 2770 554 2822
rect 1018 2770 1070 2822
rect 1534 2770 1586 2822
rect 2050 2770 2102 2822
rect 2566 2770 2618 2822
rect 3256 2590 3308 2642
rect 20 2413 260 2422
rect 20 2379 260 2413
rect 20 2370 260 2379
rect 3762 1970 3814 2022
rect 1719 1790 1771 1842
rect 4218 1970 4270 2022
rect 4616 1790 4668 1842
rect 878 1192 930 1244
rect 2594 1192 2646 1244
rect 3908 1012 3960 1064
rect 4364 832 4416 884
rect 20 655 260 664
rect 20 621 260 655
rect 20 612 260 621
rect 432 412 484 464
rect 1488 412 1540 464
rect 4616 412 4668 464
rect 878 -186 930 -134
rect 4616 -186 4668 -134
rect 4816 4157 4868 4209
rect 4816 2590 4868 2642
rect 1934 -366 1986 -314
rect 4816 -366 4868 -314
rect 5216 4757 5268 4809
rect 5616 4577 5668 4629
rect 5216 1192 5268 1244
rect 5416 2950 5468 3002
rect 5416 1970 5468 2022
rect 5416 1012 5468 1064
rect 5816 4357 5868 4409
rect 5816 2370 5868 2422
rect 5616 832 5668 884
rect 5016 612 5068 664
rect 20 -543 260 -534
rect 20 -577 260 -543
rect 20 -586 260 -577
rect 5016 -586 5068 -534
<< metal2 >>
rect 2374 5776 2454 5790
rect 2374 5770 2388 5776
rect 2298 5730 2388 5770
rect 2374 5724 2388 5730
rect 2440 5770 2454 5776
rect 2830 5776 2910 5790
rect 2830 5770 2844 5776
rect 2440 5730 2844 5770
rect 2440 5724 2454 5730
rect 2374 5710 2454 5724
rect 2830 5724 2844 5730
rect 2896 5770 2910 5776
rect 5202 5776 5282 5790
rect 5202 5770 5216 5776
rect 2896 5730 5216 5770
rect 2896 5724 2910 5730
rect 2830 5710 2910 5724
rect 5202 5724 5216 5730
rect 5268 5770 5282 5776
rect 5268 5730 6142 5770
rect 5268 5724 5282 5730
rect 5202 5710 5282 5724
rect -100 5596 6142 5610
rect -100 5544 1032 5596
rect 1084 5544 5016 5596
rect 5068 5544 6142 5596
rect -100 5530 6142 5544
rect 2064 4989 2144 5003
rect 2064 4983 2078 4989
rect 2044 4943 2078 4983
rect 2064 4937 2078 4943
rect 2130 4983 2144 4989
rect 4602 4989 4682 5003
rect 4602 4983 4616 4989
rect 2130 4943 4616 4983
rect 2130 4937 2144 4943
rect 2064 4923 2144 4937
rect 4602 4937 4616 4943
rect 4668 4983 4682 4989
rect 4668 4943 6142 4983
rect 4668 4937 4682 4943
rect 4602 4923 4682 4937
rect 2520 4809 2600 4823
rect 2520 4803 2534 4809
rect 2500 4763 2534 4803
rect 2520 4757 2534 4763
rect 2586 4803 2600 4809
rect 5202 4809 5282 4823
rect 5202 4803 5216 4809
rect 2586 4763 5216 4803
rect 2586 4757 2600 4763
rect 2520 4743 2600 4757
rect 5202 4757 5216 4763
rect 5268 4803 5282 4809
rect 5268 4763 6142 4803
rect 5268 4757 5282 4763
rect 5202 4743 5282 4757
rect 2976 4629 3056 4643
rect 2976 4623 2990 4629
rect 2956 4583 2990 4623
rect 2976 4577 2990 4583
rect 3042 4623 3056 4629
rect 5602 4629 5682 4643
rect 5602 4623 5616 4629
rect 3042 4583 5616 4623
rect 3042 4577 3056 4583
rect 2976 4563 3056 4577
rect 5602 4577 5616 4583
rect 5668 4623 5682 4629
rect 5668 4583 6142 4623
rect 5668 4577 5682 4583
rect 5602 4563 5682 4577
rect -100 4409 6142 4423
rect -100 4357 20 4409
rect 260 4357 5816 4409
rect 5868 4357 6142 4409
rect -100 4343 6142 4357
rect 1279 4209 1359 4223
rect 1279 4203 1293 4209
rect 42 4163 1293 4203
rect 1279 4157 1293 4163
rect 1345 4203 1359 4209
rect 2996 4209 3076 4223
rect 2996 4203 3010 4209
rect 1345 4163 3010 4203
rect 1345 4157 1359 4163
rect 1279 4143 1359 4157
rect 2996 4157 3010 4163
rect 3062 4203 3076 4209
rect 3852 4209 3932 4223
rect 3852 4203 3866 4209
rect 3062 4163 3866 4203
rect 3062 4157 3076 4163
rect 2996 4143 3076 4157
rect 3852 4157 3866 4163
rect 3918 4203 3932 4209
rect 4802 4209 4882 4223
rect 4802 4203 4816 4209
rect 3918 4163 4816 4203
rect 3918 4157 3932 4163
rect 3852 4143 3932 4157
rect 4802 4157 4816 4163
rect 4868 4203 4882 4209
rect 4868 4163 6142 4203
rect 4868 4157 4882 4163
rect 4802 4143 4882 4157
rect 264 3002 344 3016
rect 264 2996 278 3002
rect 244 2956 278 2996
rect 264 2950 278 2956
rect 330 2996 344 3002
rect 780 3002 860 3016
rect 780 2996 794 3002
rect 330 2956 794 2996
rect 330 2950 344 2956
rect 264 2936 344 2950
rect 780 2950 794 2956
rect 846 2996 860 3002
rect 1296 3002 1376 3016
rect 1296 2996 1310 3002
rect 846 2956 1310 2996
rect 846 2950 860 2956
rect 780 2936 860 2950
rect 1296 2950 1310 2956
rect 1362 2996 1376 3002
rect 1812 3002 1892 3016
rect 1812 2996 1826 3002
rect 1362 2956 1826 2996
rect 1362 2950 1376 2956
rect 1296 2936 1376 2950
rect 1812 2950 1826 2956
rect 1878 2996 1892 3002
rect 2328 3002 2408 3016
rect 2328 2996 2342 3002
rect 1878 2956 2342 2996
rect 1878 2950 1892 2956
rect 1812 2936 1892 2950
rect 2328 2950 2342 2956
rect 2394 2996 2408 3002
rect 5402 3002 5482 3016
rect 5402 2996 5416 3002
rect 2394 2956 5416 2996
rect 2394 2950 2408 2956
rect 2328 2936 2408 2950
rect 5402 2950 5416 2956
rect 5468 2996 5482 3002
rect 5468 2956 6142 2996
rect 5468 2950 5482 2956
rect 5402 2936 5482 2950
rect -28 2822 52 2836
rect -28 2770 -14 2822
rect 38 2816 52 2822
rect 488 2822 568 2836
rect 488 2816 502 2822
rect 38 2776 502 2816
rect 38 2770 52 2776
rect -28 2756 52 2770
rect 488 2770 502 2776
rect 554 2816 568 2822
rect 1004 2822 1084 2836
rect 1004 2816 1018 2822
rect 554 2776 1018 2816
rect 554 2770 568 2776
rect 488 2756 568 2770
rect 1004 2770 1018 2776
rect 1070 2816 1084 2822
rect 1520 2822 1600 2836
rect 1520 2816 1534 2822
rect 1070 2776 1534 2816
rect 1070 2770 1084 2776
rect 1004 2756 1084 2770
rect 1520 2770 1534 2776
rect 1586 2816 1600 2822
rect 2036 2822 2116 2836
rect 2036 2816 2050 2822
rect 1586 2776 2050 2816
rect 1586 2770 1600 2776
rect 1520 2756 1600 2770
rect 2036 2770 2050 2776
rect 2102 2816 2116 2822
rect 2552 2822 2632 2836
rect 2552 2816 2566 2822
rect 2102 2776 2566 2816
rect 2102 2770 2116 2776
rect 2036 2756 2116 2770
rect 2552 2770 2566 2776
rect 2618 2816 2632 2822
rect 2618 2776 6142 2816
rect 2618 2770 2632 2776
rect 2552 2756 2632 2770
rect 3242 2642 3322 2656
rect 3242 2636 3256 2642
rect 3222 2596 3256 2636
rect 3242 2590 3256 2596
rect 3308 2636 3322 2642
rect 4802 2642 4882 2656
rect 4802 2636 4816 2642
rect 3308 2596 4816 2636
rect 3308 2590 3322 2596
rect 3242 2576 3322 2590
rect 4802 2590 4816 2596
rect 4868 2636 4882 2642
rect 4868 2596 6142 2636
rect 4868 2590 4882 2596
rect 4802 2576 4882 2590
rect -100 2422 6142 2436
rect -100 2370 20 2422
rect 260 2370 5816 2422
rect 5868 2370 6142 2422
rect -100 2356 6142 2370
rect 3748 2022 3828 2036
rect 3748 2016 3762 2022
rect 3672 1976 3762 2016
rect 3748 1970 3762 1976
rect 3814 2016 3828 2022
rect 4204 2022 4284 2036
rect 4204 2016 4218 2022
rect 3814 1976 4218 2016
rect 3814 1970 3828 1976
rect 3748 1956 3828 1970
rect 4204 1970 4218 1976
rect 4270 2016 4284 2022
rect 5402 2022 5482 2036
rect 5402 2016 5416 2022
rect 4270 1976 5416 2016
rect 4270 1970 4284 1976
rect 4204 1956 4284 1970
rect 5402 1970 5416 1976
rect 5468 2016 5482 2022
rect 5468 1976 6142 2016
rect 5468 1970 5482 1976
rect 5402 1956 5482 1970
rect 1705 1842 1785 1856
rect 1705 1836 1719 1842
rect 42 1796 1719 1836
rect 1705 1790 1719 1796
rect 1771 1836 1785 1842
rect 4602 1842 4682 1856
rect 4602 1836 4616 1842
rect 1771 1796 4616 1836
rect 1771 1790 1785 1796
rect 1705 1776 1785 1790
rect 4602 1790 4616 1796
rect 4668 1836 4682 1842
rect 4668 1796 6142 1836
rect 4668 1790 4682 1796
rect 4602 1776 4682 1790
rect 864 1244 944 1258
rect 864 1238 878 1244
rect 844 1198 878 1238
rect 864 1192 878 1198
rect 930 1238 944 1244
rect 2580 1244 2660 1258
rect 2580 1238 2594 1244
rect 930 1198 2594 1238
rect 930 1192 944 1198
rect 864 1178 944 1192
rect 2580 1192 2594 1198
rect 2646 1238 2660 1244
rect 5202 1244 5282 1258
rect 5202 1238 5216 1244
rect 2646 1198 5216 1238
rect 2646 1192 2660 1198
rect 2580 1178 2660 1192
rect 5202 1192 5216 1198
rect 5268 1238 5282 1244
rect 5268 1198 6142 1238
rect 5268 1192 5282 1198
rect 5202 1178 5282 1192
rect 3894 1064 3974 1078
rect 3894 1058 3908 1064
rect 3874 1018 3908 1058
rect 3894 1012 3908 1018
rect 3960 1058 3974 1064
rect 5402 1064 5482 1078
rect 5402 1058 5416 1064
rect 3960 1018 5416 1058
rect 3960 1012 3974 1018
rect 3894 998 3974 1012
rect 5402 1012 5416 1018
rect 5468 1058 5482 1064
rect 5468 1018 6142 1058
rect 5468 1012 5482 1018
rect 5402 998 5482 1012
rect 4350 884 4430 898
rect 4350 878 4364 884
rect 4330 838 4364 878
rect 4350 832 4364 838
rect 4416 878 4430 884
rect 5602 884 5682 898
rect 5602 878 5616 884
rect 4416 838 5616 878
rect 4416 832 4430 838
rect 4350 818 4430 832
rect 5602 832 5616 838
rect 5668 878 5682 884
rect 5668 838 6142 878
rect 5668 832 5682 838
rect 5602 818 5682 832
rect -100 664 6142 678
rect -100 612 20 664
rect 260 612 5016 664
rect 5068 612 6142 664
rect -100 598 6142 612
rect 418 464 498 478
rect 418 458 432 464
rect 42 418 432 458
rect 418 412 432 418
rect 484 458 498 464
rect 1474 464 1554 478
rect 1474 458 1488 464
rect 484 418 1488 458
rect 484 412 498 418
rect 418 398 498 412
rect 1474 412 1488 418
rect 1540 458 1554 464
rect 4602 464 4682 478
rect 4602 458 4616 464
rect 1540 418 4616 458
rect 1540 412 1554 418
rect 1474 398 1554 412
rect 4602 412 4616 418
rect 4668 458 4682 464
rect 4668 418 6142 458
rect 4668 412 4682 418
rect 4602 398 4682 412
rect 864 -134 944 -120
rect 864 -140 878 -134
rect 844 -180 878 -140
rect 864 -186 878 -180
rect 930 -140 944 -134
rect 4602 -134 4682 -120
rect 4602 -140 4616 -134
rect 930 -180 4616 -140
rect 930 -186 944 -180
rect 864 -200 944 -186
rect 4602 -186 4616 -180
rect 4668 -140 4682 -134
rect 4668 -180 6142 -140
rect 4668 -186 4682 -180
rect 4602 -200 4682 -186
rect 1920 -314 2000 -300
rect 1920 -320 1934 -314
rect 1900 -360 1934 -320
rect 1920 -366 1934 -360
rect 1986 -320 2000 -314
rect 4802 -314 4882 -300
rect 4802 -320 4816 -314
rect 1986 -360 4816 -320
rect 1986 -366 2000 -360
rect 1920 -380 2000 -366
rect 4802 -366 4816 -360
rect 4868 -320 4882 -314
rect 4868 -360 6142 -320
rect 4868 -366 4882 -360
rect 4802 -380 4882 -366
rect -100 -534 6142 -520
rect -100 -586 20 -534
rect 260 -586 5016 -534
rect 5068 -586 6142 -534
rect -100 -600 6142 -586
use sky130_fd_pr__pfet_01v8_D2Z4BG  XMA_1
timestamp 0
transform 1 0 1319 0 1 3572
box -1355 -498 1355 464
use sky130_fd_pr__pfet_01v8_P4H9Q7  XMB_1
timestamp 0
transform 1 0 3036 0 1 3372
box -294 -298 294 264
use sky130_fd_pr__pfet_01v8_KMHCHQ  XMCVB_1
timestamp 0
transform 1 0 3892 0 1 3572
box -494 -498 494 464
use sky130_fd_pr__nfet_01v8_QTN9YA  XMN0_1
timestamp 0
transform 1 0 458 0 1 131
box -458 -157 458 157
use sky130_fd_pr__nfet_01v8_6LA9Y2  XMN2_1
timestamp 0
transform 1 0 4244 0 1 1509
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_QTN9YA  XMNB_1
timestamp 0
transform 1 0 1514 0 1 131
box -458 -157 458 157
use sky130_fd_pr__nfet_01v8_6LA9Y2  XMNL_1
timestamp 0
transform 1 0 3788 0 1 1509
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_6VM9Z8  XMNP_1
timestamp 0
transform 1 0 1745 0 1 1509
box -1745 -157 1745 157
use sky130_fd_pr__pfet_01v8_R3QA4Y  XMP0_1
timestamp 0
transform 1 0 1058 0 1 5201
box -1094 -140 1094 106
use sky130_fd_pr__pfet_01v8_NC7TQM  XMP2_1
timestamp 0
transform 1 0 2870 0 1 5259
box -194 -198 194 164
use sky130_fd_pr__pfet_01v8_NC7TQM  XMPP_1
timestamp 0
transform 1 0 2414 0 1 5259
box -194 -198 194 164
<< labels >>
flabel metal2 6062 2356 6142 2436 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 6062 -600 6142 -520 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 6062 2776 6142 2816 0 FreeSans 320 0 0 0 x
port 3 nsew
flabel metal2 6062 838 6142 878 0 FreeSans 320 0 0 0 c2
port 4 nsew
flabel metal2 6062 -180 6142 -140 0 FreeSans 320 0 0 0 nb
flabel metal2 6062 -360 6142 -320 0 FreeSans 320 0 0 0 vb
flabel metal2 6062 1198 6142 1238 0 FreeSans 320 0 0 0 pb
flabel metal2 6062 1018 6142 1058 0 FreeSans 320 0 0 0 c
<< properties >>
string hk_ports vdd 11.980000000000002 vss -2.8000000000000003 x 13.980000000000002 c2 4.290000000000001
string hk_xb 30.709999999999997
<< end >>
