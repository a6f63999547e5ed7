magic
tech sky130A
magscale 1 2
timestamp 1797439409
<< checkpaint >>
rect -1460 7050 6488 7070
rect -1460 7030 7168 7050
rect -1460 1016 8028 7030
rect -1360 -1860 8028 1016
rect -1320 -1880 3292 -1860
<< nwell >>
rect -200 2276 5228 5810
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
rect -60 4400 5088 4443
rect -60 4366 -20 4400
rect 5048 4366 5088 4400
rect -60 4323 5088 4366
rect -60 2413 4410 2456
rect -60 2379 -20 2413
rect 4370 2379 4410 2413
rect -60 2336 4410 2379
<< psubdiffcont >>
rect -20 621 4422 655
rect -20 -577 1992 -543
<< nsubdiffcont >>
rect -20 4366 5048 4400
rect -20 2379 4370 2413
<< locali >>
rect -40 4400 5068 4417
rect -40 4366 -20 4400
rect 5048 4366 5068 4400
rect -40 4349 5068 4366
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
rect -20 4366 5048 4400
rect -20 2379 4370 2413
rect -20 621 4422 655
rect -20 -577 1992 -543
<< metal1 >>
rect 4374 5776 4454 5790
rect 4374 5750 4388 5776
rect 4318 5724 4388 5750
rect 4440 5750 4454 5776
rect 4830 5776 4910 5790
rect 4830 5750 4844 5776
rect 4440 5724 4510 5750
rect 2018 5596 2098 5610
rect 2018 5570 2032 5596
rect 62 5544 2032 5570
rect 2084 5570 2098 5596
rect 2084 5544 4054 5570
rect 62 5284 4054 5544
rect 4318 5400 4510 5724
rect 4774 5724 4844 5750
rect 4896 5750 4910 5776
rect 5828 5776 5908 5790
rect 4896 5724 4966 5750
rect 4774 5400 4966 5724
rect 5828 5724 5842 5776
rect 5894 5724 5908 5776
rect 5628 5596 5708 5610
rect 5628 5544 5642 5596
rect 5694 5544 5708 5596
rect 6 4423 52 5123
rect 4064 5003 4110 5123
rect 4064 4989 4144 5003
rect 4064 4937 4078 4989
rect 4130 4937 4144 4989
rect 4064 4923 4144 4937
rect 4262 4423 4308 5123
rect 4520 4823 4566 5123
rect 4520 4809 4600 4823
rect 4520 4757 4534 4809
rect 4586 4757 4600 4809
rect 4520 4743 4600 4757
rect 4718 4423 4764 5123
rect 4976 4643 5022 5123
rect 5228 4989 5308 5003
rect 5228 4937 5242 4989
rect 5294 4937 5308 4989
rect 4976 4629 5056 4643
rect 4976 4577 4990 4629
rect 5042 4577 5056 4629
rect 4976 4563 5056 4577
rect -40 4409 5068 4423
rect -40 4400 20 4409
rect 260 4400 5068 4409
rect -40 4366 -20 4400
rect 5048 4366 5068 4400
rect -40 4357 20 4366
rect 260 4357 5068 4366
rect -40 4343 5068 4357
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
rect 5228 1842 5308 4937
rect 5228 1790 5242 1842
rect 5294 1790 5308 1842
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
rect 5228 464 5308 1790
rect 1540 412 1910 438
rect 1118 268 1910 412
rect 5228 412 5242 464
rect 5294 412 5308 464
rect 6 -520 52 0
rect 864 -120 910 0
rect 864 -134 944 -120
rect 864 -186 878 -134
rect 930 -186 944 -134
rect 864 -200 944 -186
rect 1062 -520 1108 0
rect 1920 -300 1966 0
rect 5228 -134 5308 412
rect 5228 -186 5242 -134
rect 5294 -186 5308 -134
rect 5228 -200 5308 -186
rect 5428 4209 5508 4223
rect 5428 4157 5442 4209
rect 5494 4157 5508 4209
rect 5428 2642 5508 4157
rect 5428 2590 5442 2642
rect 5494 2590 5508 2642
rect 1920 -314 2000 -300
rect 1920 -366 1934 -314
rect 1986 -366 2000 -314
rect 1920 -380 2000 -366
rect 5428 -314 5508 2590
rect 5428 -366 5442 -314
rect 5494 -366 5508 -314
rect 5428 -380 5508 -366
rect 5628 664 5708 5544
rect 5828 4809 5908 5724
rect 5828 4757 5842 4809
rect 5894 4757 5908 4809
rect 5828 1244 5908 4757
rect 6228 4629 6308 4643
rect 6228 4577 6242 4629
rect 6294 4577 6308 4629
rect 5828 1192 5842 1244
rect 5894 1192 5908 1244
rect 5828 1178 5908 1192
rect 6028 3002 6108 3016
rect 6028 2950 6042 3002
rect 6094 2950 6108 3002
rect 6028 2022 6108 2950
rect 6028 1970 6042 2022
rect 6094 1970 6108 2022
rect 6028 1064 6108 1970
rect 6028 1012 6042 1064
rect 6094 1012 6108 1064
rect 6028 998 6108 1012
rect 6228 884 6308 4577
rect 6428 4409 6508 4423
rect 6428 4357 6442 4409
rect 6494 4357 6508 4409
rect 6428 2422 6508 4357
rect 6428 2370 6442 2422
rect 6494 2370 6508 2422
rect 6428 2356 6508 2370
rect 6228 832 6242 884
rect 6294 832 6308 884
rect 6228 818 6308 832
rect 5628 612 5642 664
rect 5694 612 5708 664
rect -40 -534 2012 -520
rect -40 -543 20 -534
rect 260 -543 2012 -534
rect -40 -577 -20 -543
rect 1992 -577 2012 -543
rect -40 -586 20 -577
rect 260 -586 2012 -577
rect -40 -600 2012 -586
rect 5628 -534 5708 612
rect 5628 -586 5642 -534
rect 5694 -586 5708 -534
rect 5628 -600 5708 -586
<< via1 >>
rect 4388 5724 4440 5776
rect 2032 5544 2084 5596
rect 4844 5724 4896 5776
rect 5842 5724 5894 5776
rect 5642 5544 5694 5596
rect 4078 4937 4130 4989
rect 4534 4757 4586 4809
rect 5242 4937 5294 4989
rect 4990 4577 5042 4629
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
rect 5242 1790 5294 1842
rect 878 1192 930 1244
rect 2594 1192 2646 1244
rect 3908 1012 3960 1064
rect 4364 832 4416 884
rect 20 655 260 664
rect 20 621 260 655
rect 20 612 260 621
rect 432 412 484 464
rect 1488 412 1540 464
rect 5242 412 5294 464
rect 878 -186 930 -134
rect 5242 -186 5294 -134
rect 5442 4157 5494 4209
rect 5442 2590 5494 2642
rect 1934 -366 1986 -314
rect 5442 -366 5494 -314
rect 5842 4757 5894 4809
rect 6242 4577 6294 4629
rect 5842 1192 5894 1244
rect 6042 2950 6094 3002
rect 6042 1970 6094 2022
rect 6042 1012 6094 1064
rect 6442 4357 6494 4409
rect 6442 2370 6494 2422
rect 6242 832 6294 884
rect 5642 612 5694 664
rect 20 -543 260 -534
rect 20 -577 260 -543
rect 20 -586 260 -577
rect 5642 -586 5694 -534
<< metal2 >>
rect 4374 5776 4454 5790
rect 4374 5770 4388 5776
rect 4298 5730 4388 5770
rect 4374 5724 4388 5730
rect 4440 5770 4454 5776
rect 4830 5776 4910 5790
rect 4830 5770 4844 5776
rect 4440 5730 4844 5770
rect 4440 5724 4454 5730
rect 4374 5710 4454 5724
rect 4830 5724 4844 5730
rect 4896 5770 4910 5776
rect 5828 5776 5908 5790
rect 5828 5770 5842 5776
rect 4896 5730 5842 5770
rect 4896 5724 4910 5730
rect 4830 5710 4910 5724
rect 5828 5724 5842 5730
rect 5894 5770 5908 5776
rect 5894 5730 6768 5770
rect 5894 5724 5908 5730
rect 5828 5710 5908 5724
rect -100 5596 6768 5610
rect -100 5544 2032 5596
rect 2084 5544 5642 5596
rect 5694 5544 6768 5596
rect -100 5530 6768 5544
rect 4064 4989 4144 5003
rect 4064 4983 4078 4989
rect 4044 4943 4078 4983
rect 4064 4937 4078 4943
rect 4130 4983 4144 4989
rect 5228 4989 5308 5003
rect 5228 4983 5242 4989
rect 4130 4943 5242 4983
rect 4130 4937 4144 4943
rect 4064 4923 4144 4937
rect 5228 4937 5242 4943
rect 5294 4983 5308 4989
rect 5294 4943 6768 4983
rect 5294 4937 5308 4943
rect 5228 4923 5308 4937
rect 4520 4809 4600 4823
rect 4520 4803 4534 4809
rect 4500 4763 4534 4803
rect 4520 4757 4534 4763
rect 4586 4803 4600 4809
rect 5828 4809 5908 4823
rect 5828 4803 5842 4809
rect 4586 4763 5842 4803
rect 4586 4757 4600 4763
rect 4520 4743 4600 4757
rect 5828 4757 5842 4763
rect 5894 4803 5908 4809
rect 5894 4763 6768 4803
rect 5894 4757 5908 4763
rect 5828 4743 5908 4757
rect 4976 4629 5056 4643
rect 4976 4623 4990 4629
rect 4956 4583 4990 4623
rect 4976 4577 4990 4583
rect 5042 4623 5056 4629
rect 6228 4629 6308 4643
rect 6228 4623 6242 4629
rect 5042 4583 6242 4623
rect 5042 4577 5056 4583
rect 4976 4563 5056 4577
rect 6228 4577 6242 4583
rect 6294 4623 6308 4629
rect 6294 4583 6768 4623
rect 6294 4577 6308 4583
rect 6228 4563 6308 4577
rect -100 4409 6768 4423
rect -100 4357 20 4409
rect 260 4357 6442 4409
rect 6494 4357 6768 4409
rect -100 4343 6768 4357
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
rect 5428 4209 5508 4223
rect 5428 4203 5442 4209
rect 3918 4163 5442 4203
rect 3918 4157 3932 4163
rect 3852 4143 3932 4157
rect 5428 4157 5442 4163
rect 5494 4203 5508 4209
rect 5494 4163 6768 4203
rect 5494 4157 5508 4163
rect 5428 4143 5508 4157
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
rect 6028 3002 6108 3016
rect 6028 2996 6042 3002
rect 2394 2956 6042 2996
rect 2394 2950 2408 2956
rect 2328 2936 2408 2950
rect 6028 2950 6042 2956
rect 6094 2996 6108 3002
rect 6094 2956 6768 2996
rect 6094 2950 6108 2956
rect 6028 2936 6108 2950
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
rect 2618 2776 6768 2816
rect 2618 2770 2632 2776
rect 2552 2756 2632 2770
rect 3242 2642 3322 2656
rect 3242 2636 3256 2642
rect 3222 2596 3256 2636
rect 3242 2590 3256 2596
rect 3308 2636 3322 2642
rect 5428 2642 5508 2656
rect 5428 2636 5442 2642
rect 3308 2596 5442 2636
rect 3308 2590 3322 2596
rect 3242 2576 3322 2590
rect 5428 2590 5442 2596
rect 5494 2636 5508 2642
rect 5494 2596 6768 2636
rect 5494 2590 5508 2596
rect 5428 2576 5508 2590
rect -100 2422 6768 2436
rect -100 2370 20 2422
rect 260 2370 6442 2422
rect 6494 2370 6768 2422
rect -100 2356 6768 2370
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
rect 6028 2022 6108 2036
rect 6028 2016 6042 2022
rect 4270 1976 6042 2016
rect 4270 1970 4284 1976
rect 4204 1956 4284 1970
rect 6028 1970 6042 1976
rect 6094 2016 6108 2022
rect 6094 1976 6768 2016
rect 6094 1970 6108 1976
rect 6028 1956 6108 1970
rect 1705 1842 1785 1856
rect 1705 1836 1719 1842
rect 42 1796 1719 1836
rect 1705 1790 1719 1796
rect 1771 1836 1785 1842
rect 5228 1842 5308 1856
rect 5228 1836 5242 1842
rect 1771 1796 5242 1836
rect 1771 1790 1785 1796
rect 1705 1776 1785 1790
rect 5228 1790 5242 1796
rect 5294 1836 5308 1842
rect 5294 1796 6768 1836
rect 5294 1790 5308 1796
rect 5228 1776 5308 1790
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
rect 5828 1244 5908 1258
rect 5828 1238 5842 1244
rect 2646 1198 5842 1238
rect 2646 1192 2660 1198
rect 2580 1178 2660 1192
rect 5828 1192 5842 1198
rect 5894 1238 5908 1244
rect 5894 1198 6768 1238
rect 5894 1192 5908 1198
rect 5828 1178 5908 1192
rect 3894 1064 3974 1078
rect 3894 1058 3908 1064
rect 3874 1018 3908 1058
rect 3894 1012 3908 1018
rect 3960 1058 3974 1064
rect 6028 1064 6108 1078
rect 6028 1058 6042 1064
rect 3960 1018 6042 1058
rect 3960 1012 3974 1018
rect 3894 998 3974 1012
rect 6028 1012 6042 1018
rect 6094 1058 6108 1064
rect 6094 1018 6768 1058
rect 6094 1012 6108 1018
rect 6028 998 6108 1012
rect 4350 884 4430 898
rect 4350 878 4364 884
rect 4330 838 4364 878
rect 4350 832 4364 838
rect 4416 878 4430 884
rect 6228 884 6308 898
rect 6228 878 6242 884
rect 4416 838 6242 878
rect 4416 832 4430 838
rect 4350 818 4430 832
rect 6228 832 6242 838
rect 6294 878 6308 884
rect 6294 838 6768 878
rect 6294 832 6308 838
rect 6228 818 6308 832
rect -100 664 6768 678
rect -100 612 20 664
rect 260 612 5642 664
rect 5694 612 6768 664
rect -100 598 6768 612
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
rect 5228 464 5308 478
rect 5228 458 5242 464
rect 1540 418 5242 458
rect 1540 412 1554 418
rect 1474 398 1554 412
rect 5228 412 5242 418
rect 5294 458 5308 464
rect 5294 418 6768 458
rect 5294 412 5308 418
rect 5228 398 5308 412
rect 864 -134 944 -120
rect 864 -140 878 -134
rect 844 -180 878 -140
rect 864 -186 878 -180
rect 930 -140 944 -134
rect 5228 -134 5308 -120
rect 5228 -140 5242 -134
rect 930 -180 5242 -140
rect 930 -186 944 -180
rect 864 -200 944 -186
rect 5228 -186 5242 -180
rect 5294 -140 5308 -134
rect 5294 -180 6768 -140
rect 5294 -186 5308 -180
rect 5228 -200 5308 -186
rect 1920 -314 2000 -300
rect 1920 -320 1934 -314
rect 1900 -360 1934 -320
rect 1920 -366 1934 -360
rect 1986 -320 2000 -314
rect 5428 -314 5508 -300
rect 5428 -320 5442 -314
rect 1986 -360 5442 -320
rect 1986 -366 2000 -360
rect 1920 -380 2000 -366
rect 5428 -366 5442 -360
rect 5494 -320 5508 -314
rect 5494 -360 6768 -320
rect 5494 -366 5508 -360
rect 5428 -380 5508 -366
rect -100 -534 6768 -520
rect -100 -586 20 -534
rect 260 -586 5642 -534
rect 5694 -586 6768 -534
rect -100 -600 6768 -586
use sky130_fd_pr__pfet_01v8_D2Z4BG  XMA_1
timestamp 1797439409
transform 1 0 1319 0 1 3572
box -1355 -498 1355 464
use sky130_fd_pr__pfet_01v8_P4H9Q7  XMB_1
timestamp 1797439409
transform 1 0 3036 0 1 3372
box -294 -298 294 264
use sky130_fd_pr__pfet_01v8_KMHCHQ  XMCVB_1
timestamp 1797439409
transform 1 0 3892 0 1 3572
box -494 -498 494 464
use sky130_fd_pr__nfet_01v8_QTN9YA  XMN0_1
timestamp 1797439408
transform 1 0 458 0 1 131
box -458 -157 458 157
use sky130_fd_pr__nfet_01v8_6LA9Y2  XMN2_1
timestamp 1797439409
transform 1 0 4244 0 1 1509
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_QTN9YA  XMNB_1
timestamp 1797439408
transform 1 0 1514 0 1 131
box -458 -157 458 157
use sky130_fd_pr__nfet_01v8_6LA9Y2  XMNL_1
timestamp 1797439409
transform 1 0 3788 0 1 1509
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_6VM9Z8  XMNP_1
timestamp 1797439409
transform 1 0 1745 0 1 1509
box -1745 -157 1745 157
use sky130_fd_pr__pfet_01v8_R3QJV5  XMP0_1
timestamp 1797439409
transform 1 0 2058 0 1 5201
box -2094 -140 2094 106
use sky130_fd_pr__pfet_01v8_NC7TQM  XMP2_1
timestamp 1797439409
transform 1 0 4870 0 1 5259
box -194 -198 194 164
use sky130_fd_pr__pfet_01v8_NC7TQM  XMPP_1
timestamp 1797439409
transform 1 0 4414 0 1 5259
box -194 -198 194 164
<< labels >>
flabel metal2 6688 2356 6768 2436 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 6688 -600 6768 -520 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 6688 2776 6768 2816 0 FreeSans 320 0 0 0 x
port 3 nsew
flabel metal2 6688 838 6768 878 0 FreeSans 320 0 0 0 c2
port 4 nsew
flabel metal2 6688 -180 6768 -140 0 FreeSans 320 0 0 0 nb
flabel metal2 6688 -360 6768 -320 0 FreeSans 320 0 0 0 vb
flabel metal2 6688 1198 6768 1238 0 FreeSans 320 0 0 0 pb
flabel metal2 6688 1018 6768 1058 0 FreeSans 320 0 0 0 c
<< properties >>
string hk_ports vdd 11.980000000000002 vss -2.8000000000000003 x 13.980000000000002 c2 4.290000000000001
string hk_xb 33.84
<< end >>
