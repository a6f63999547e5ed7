magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 2506 8003 7248 8023
rect 2430 7836 7508 8003
rect 2188 5776 7508 7836
rect -1360 -1800 7508 5776
rect -1320 -1820 6428 -1800
<< nwell >>
rect 3448 4356 4620 6576
<< psubdiff >>
rect -60 1655 4480 1698
rect -60 1621 -20 1655
rect 4440 1621 4480 1655
rect -60 1578 4480 1621
rect -60 -483 5168 -440
rect -60 -517 -20 -483
rect 5128 -517 5168 -483
rect -60 -560 5168 -517
<< nsubdiff >>
rect 3588 4493 4480 4536
rect 3588 4459 3628 4493
rect 4440 4459 4480 4493
rect 3588 4416 4480 4459
<< psubdiffcont >>
rect -20 1621 4440 1655
rect -20 -517 5128 -483
<< nsubdiffcont >>
rect 3628 4459 4440 4493
<< locali >>
rect 3608 4493 4460 4510
rect 3608 4459 3628 4493
rect 4440 4459 4460 4493
rect 3608 4442 4460 4459
rect -40 1655 4460 1672
rect -40 1621 -20 1655
rect 4440 1621 4460 1655
rect -40 1604 4460 1621
rect -40 -483 5148 -466
rect -40 -517 -20 -483
rect 5128 -517 5148 -483
rect -40 -534 5148 -517
<< viali >>
rect 3628 4459 4440 4493
rect -20 1621 4440 1655
rect -20 -517 5128 -483
<< metal1 >>
rect 3766 6749 3846 6763
rect 3766 6723 3780 6749
rect 3710 6697 3780 6723
rect 3832 6723 3846 6749
rect 4222 6749 4302 6763
rect 4222 6723 4236 6749
rect 3832 6697 3902 6723
rect 3710 6553 3902 6697
rect 4166 6697 4236 6723
rect 4288 6723 4302 6749
rect 5908 6749 5988 6763
rect 4288 6697 4358 6723
rect 4166 6553 4358 6697
rect 5908 6697 5922 6749
rect 5974 6697 5988 6749
rect 3654 4516 3700 5276
rect 3912 5156 3958 5276
rect 3912 5142 3992 5156
rect 3912 5090 3926 5142
rect 3978 5090 3992 5142
rect 3912 5076 3992 5090
rect 4110 4516 4156 5276
rect 4368 4856 4414 5276
rect 5708 5142 5788 5156
rect 5708 5090 5722 5142
rect 5774 5090 5788 5142
rect 4368 4842 4448 4856
rect 4368 4790 4382 4842
rect 4434 4790 4448 4842
rect 4368 4776 4448 4790
rect 3608 4502 4460 4516
rect 3608 4493 3668 4502
rect 3908 4493 4460 4502
rect 3608 4459 3628 4493
rect 4440 4459 4460 4493
rect 3608 4450 3668 4459
rect 3908 4450 4460 4459
rect 3608 4436 4460 4450
rect 118 4102 198 4116
rect 118 4076 132 4102
rect 62 4050 132 4076
rect 184 4076 198 4102
rect 4222 4102 4302 4116
rect 4222 4076 4236 4102
rect 184 4050 254 4076
rect 62 3306 254 4050
rect 4166 4050 4236 4076
rect 4288 4076 4302 4102
rect 5508 4102 5588 4116
rect 4288 4050 4358 4076
rect 1030 3802 1110 3816
rect 1030 3776 1044 3802
rect 974 3750 1044 3776
rect 1096 3776 1110 3802
rect 1486 3802 1566 3816
rect 1486 3776 1500 3802
rect 1096 3750 1166 3776
rect 574 3502 654 3516
rect 574 3476 588 3502
rect 518 3450 588 3476
rect 640 3476 654 3502
rect 640 3450 710 3476
rect 518 3306 710 3450
rect 974 3306 1166 3750
rect 1430 3750 1500 3776
rect 1552 3776 1566 3802
rect 2398 3802 2478 3816
rect 2398 3776 2412 3802
rect 1552 3750 1622 3776
rect 1430 3306 1622 3750
rect 2342 3750 2412 3776
rect 2464 3776 2478 3802
rect 3766 3802 3846 3816
rect 3766 3776 3780 3802
rect 2464 3750 2534 3776
rect 1942 3502 2022 3516
rect 1942 3476 1956 3502
rect 1886 3450 1956 3476
rect 2008 3476 2022 3502
rect 2008 3450 2078 3476
rect 1886 3306 2078 3450
rect 2342 3306 2534 3750
rect 3710 3750 3780 3776
rect 3832 3776 3846 3802
rect 3832 3750 3902 3776
rect 2854 3502 2934 3516
rect 2854 3476 2868 3502
rect 2798 3450 2868 3476
rect 2920 3476 2934 3502
rect 3310 3502 3390 3516
rect 3310 3476 3324 3502
rect 2920 3450 2990 3476
rect 2798 3306 2990 3450
rect 3254 3450 3324 3476
rect 3376 3476 3390 3502
rect 3376 3450 3446 3476
rect 3254 3306 3446 3450
rect 3710 3306 3902 3750
rect 4166 3306 4358 4050
rect 5508 4050 5522 4102
rect 5574 4050 5588 4102
rect 6 1678 52 2738
rect 264 1678 310 2738
rect 462 2018 508 2738
rect 720 2618 766 2738
rect 720 2604 800 2618
rect 720 2552 734 2604
rect 786 2552 800 2604
rect 720 2538 800 2552
rect 918 2018 964 2738
rect 1176 2318 1222 2738
rect 1176 2304 1256 2318
rect 1176 2252 1190 2304
rect 1242 2252 1256 2304
rect 1176 2238 1256 2252
rect 1374 2018 1420 2738
rect 1632 2318 1678 2738
rect 1632 2304 1712 2318
rect 1632 2252 1646 2304
rect 1698 2252 1712 2304
rect 1632 2238 1712 2252
rect 1830 2018 1876 2738
rect 2088 2618 2134 2738
rect 2088 2604 2168 2618
rect 2088 2552 2102 2604
rect 2154 2552 2168 2604
rect 2088 2538 2168 2552
rect 2286 2018 2332 2738
rect 2544 2318 2590 2738
rect 2544 2304 2624 2318
rect 2544 2252 2558 2304
rect 2610 2252 2624 2304
rect 2544 2238 2624 2252
rect 2742 2018 2788 2738
rect 3000 2618 3046 2738
rect 3000 2604 3080 2618
rect 3000 2552 3014 2604
rect 3066 2552 3080 2604
rect 3000 2538 3080 2552
rect 3198 2018 3244 2738
rect 3456 2618 3502 2738
rect 3456 2604 3536 2618
rect 3456 2552 3470 2604
rect 3522 2552 3536 2604
rect 3456 2538 3536 2552
rect 3654 2018 3700 2738
rect 3912 2318 3958 2738
rect 3912 2304 3992 2318
rect 3912 2252 3926 2304
rect 3978 2252 3992 2304
rect 3912 2238 3992 2252
rect 428 2004 508 2018
rect 428 1952 442 2004
rect 494 1952 508 2004
rect 428 1938 508 1952
rect 884 2004 964 2018
rect 884 1952 898 2004
rect 950 1952 964 2004
rect 884 1938 964 1952
rect 1340 2004 1420 2018
rect 1340 1952 1354 2004
rect 1406 1952 1420 2004
rect 1340 1938 1420 1952
rect 1796 2004 1876 2018
rect 1796 1952 1810 2004
rect 1862 1952 1876 2004
rect 1796 1938 1876 1952
rect 2252 2004 2332 2018
rect 2252 1952 2266 2004
rect 2318 1952 2332 2004
rect 2252 1938 2332 1952
rect 2708 2004 2788 2018
rect 2708 1952 2722 2004
rect 2774 1952 2788 2004
rect 2708 1938 2788 1952
rect 3164 2004 3244 2018
rect 3164 1952 3178 2004
rect 3230 1952 3244 2004
rect 3164 1938 3244 1952
rect 3620 2004 3700 2018
rect 3620 1952 3634 2004
rect 3686 1952 3700 2004
rect 3620 1938 3700 1952
rect 4110 1678 4156 2738
rect 4368 1678 4414 2738
rect 5308 2004 5388 2018
rect 5308 1952 5322 2004
rect 5374 1952 5388 2004
rect -40 1664 4460 1678
rect -40 1655 20 1664
rect 260 1655 4460 1664
rect -40 1621 -20 1655
rect 4440 1621 4460 1655
rect -40 1612 20 1621
rect 260 1612 4460 1621
rect -40 1598 4460 1612
rect 218 1464 298 1478
rect 218 1438 232 1464
rect 62 1412 232 1438
rect 284 1438 298 1464
rect 874 1464 954 1478
rect 874 1438 888 1464
rect 284 1412 454 1438
rect 62 1268 454 1412
rect 718 1412 888 1438
rect 940 1438 954 1464
rect 1530 1464 1610 1478
rect 1530 1438 1544 1464
rect 940 1412 1110 1438
rect 718 1268 1110 1412
rect 1374 1412 1544 1438
rect 1596 1438 1610 1464
rect 2186 1464 2266 1478
rect 2186 1438 2200 1464
rect 1596 1412 1766 1438
rect 1374 1268 1766 1412
rect 2030 1412 2200 1438
rect 2252 1438 2266 1464
rect 2842 1464 2922 1478
rect 2842 1438 2856 1464
rect 2252 1412 2422 1438
rect 2030 1268 2422 1412
rect 2686 1412 2856 1438
rect 2908 1438 2922 1464
rect 3498 1464 3578 1478
rect 3498 1438 3512 1464
rect 2908 1412 3078 1438
rect 2686 1268 3078 1412
rect 3342 1412 3512 1438
rect 3564 1438 3578 1464
rect 4154 1464 4234 1478
rect 4154 1438 4168 1464
rect 3564 1412 3734 1438
rect 3342 1268 3734 1412
rect 3998 1412 4168 1438
rect 4220 1438 4234 1464
rect 4810 1464 4890 1478
rect 4810 1438 4824 1464
rect 4220 1412 4390 1438
rect 3998 1268 4390 1412
rect 4654 1412 4824 1438
rect 4876 1438 4890 1464
rect 4876 1412 5046 1438
rect 4654 1268 5046 1412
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
rect 5308 -134 5388 1952
rect 5308 -186 5322 -134
rect 5374 -186 5388 -134
rect 5308 -200 5388 -186
rect 5508 1664 5588 4050
rect 5708 2604 5788 5090
rect 5708 2552 5722 2604
rect 5774 2552 5788 2604
rect 5708 2538 5788 2552
rect 5908 4842 5988 6697
rect 5908 4790 5922 4842
rect 5974 4790 5988 4842
rect 5908 2304 5988 4790
rect 5908 2252 5922 2304
rect 5974 2252 5988 2304
rect 5908 2238 5988 2252
rect 5508 1612 5522 1664
rect 5574 1612 5588 1664
rect -40 -474 5148 -460
rect -40 -483 20 -474
rect 260 -483 5148 -474
rect -40 -517 -20 -483
rect 5128 -517 5148 -483
rect -40 -526 20 -517
rect 260 -526 5148 -517
rect -40 -540 5148 -526
rect 5508 -474 5588 1612
rect 5508 -526 5522 -474
rect 5574 -526 5588 -474
rect 5508 -540 5588 -526
<< via1 >>
rect 3780 6697 3832 6749
rect 4236 6697 4288 6749
rect 5922 6697 5974 6749
rect 3926 5090 3978 5142
rect 5722 5090 5774 5142
rect 4382 4790 4434 4842
rect 3668 4493 3908 4502
rect 3668 4459 3908 4493
rect 3668 4450 3908 4459
rect 132 4050 184 4102
rect 4236 4050 4288 4102
rect 1044 3750 1096 3802
rect 588 3450 640 3502
rect 1500 3750 1552 3802
rect 2412 3750 2464 3802
rect 1956 3450 2008 3502
rect 3780 3750 3832 3802
rect 2868 3450 2920 3502
rect 3324 3450 3376 3502
rect 5522 4050 5574 4102
rect 734 2552 786 2604
rect 1190 2252 1242 2304
rect 1646 2252 1698 2304
rect 2102 2552 2154 2604
rect 2558 2252 2610 2304
rect 3014 2552 3066 2604
rect 3470 2552 3522 2604
rect 3926 2252 3978 2304
rect 442 1952 494 2004
rect 898 1952 950 2004
rect 1354 1952 1406 2004
rect 1810 1952 1862 2004
rect 2266 1952 2318 2004
rect 2722 1952 2774 2004
rect 3178 1952 3230 2004
rect 3634 1952 3686 2004
rect 5322 1952 5374 2004
rect 20 1655 260 1664
rect 20 1621 260 1655
rect 20 1612 260 1621
rect 232 1412 284 1464
rect 888 1412 940 1464
rect 1544 1412 1596 1464
rect 2200 1412 2252 1464
rect 2856 1412 2908 1464
rect 3512 1412 3564 1464
rect 4168 1412 4220 1464
rect 4824 1412 4876 1464
rect 478 -186 530 -134
rect 1134 -186 1186 -134
rect 1790 -186 1842 -134
rect 2446 -186 2498 -134
rect 3102 -186 3154 -134
rect 3758 -186 3810 -134
rect 4414 -186 4466 -134
rect 5070 -186 5122 -134
rect 5322 -186 5374 -134
rect 5722 2552 5774 2604
rect 5922 4790 5974 4842
rect 5922 2252 5974 2304
rect 5522 1612 5574 1664
rect 20 -483 260 -474
rect 20 -517 260 -483
rect 20 -526 260 -517
rect 5522 -526 5574 -474
<< metal2 >>
rect 3766 6749 3846 6763
rect 3766 6743 3780 6749
rect 3690 6703 3780 6743
rect 3766 6697 3780 6703
rect 3832 6743 3846 6749
rect 4222 6749 4302 6763
rect 4222 6743 4236 6749
rect 3832 6703 4236 6743
rect 3832 6697 3846 6703
rect 3766 6683 3846 6697
rect 4222 6697 4236 6703
rect 4288 6743 4302 6749
rect 5908 6749 5988 6763
rect 5908 6743 5922 6749
rect 4288 6703 5922 6743
rect 4288 6697 4302 6703
rect 4222 6683 4302 6697
rect 5908 6697 5922 6703
rect 5974 6743 5988 6749
rect 5974 6703 6248 6743
rect 5974 6697 5988 6703
rect 5908 6683 5988 6697
rect 3912 5142 3992 5156
rect 3912 5136 3926 5142
rect 3892 5096 3926 5136
rect 3912 5090 3926 5096
rect 3978 5136 3992 5142
rect 5708 5142 5788 5156
rect 5708 5136 5722 5142
rect 3978 5096 5722 5136
rect 3978 5090 3992 5096
rect 3912 5076 3992 5090
rect 5708 5090 5722 5096
rect 5774 5136 5788 5142
rect 5774 5096 6248 5136
rect 5774 5090 5788 5096
rect 5708 5076 5788 5090
rect 4368 4842 4448 4856
rect 4368 4836 4382 4842
rect 4348 4796 4382 4836
rect 4368 4790 4382 4796
rect 4434 4836 4448 4842
rect 5908 4842 5988 4856
rect 5908 4836 5922 4842
rect 4434 4796 5922 4836
rect 4434 4790 4448 4796
rect 4368 4776 4448 4790
rect 5908 4790 5922 4796
rect 5974 4836 5988 4842
rect 5974 4796 6248 4836
rect 5974 4790 5988 4796
rect 5908 4776 5988 4790
rect -100 4502 6248 4516
rect -100 4450 3668 4502
rect 3908 4450 6248 4502
rect -100 4436 6248 4450
rect -100 4102 6248 4116
rect -100 4050 132 4102
rect 184 4050 4236 4102
rect 4288 4050 5522 4102
rect 5574 4050 6248 4102
rect -100 4036 6248 4050
rect 1030 3802 1110 3816
rect 1030 3796 1044 3802
rect 954 3756 1044 3796
rect 1030 3750 1044 3756
rect 1096 3796 1110 3802
rect 1486 3802 1566 3816
rect 1486 3796 1500 3802
rect 1096 3756 1500 3796
rect 1096 3750 1110 3756
rect 1030 3736 1110 3750
rect 1486 3750 1500 3756
rect 1552 3796 1566 3802
rect 2398 3802 2478 3816
rect 2398 3796 2412 3802
rect 1552 3756 2412 3796
rect 1552 3750 1566 3756
rect 1486 3736 1566 3750
rect 2398 3750 2412 3756
rect 2464 3796 2478 3802
rect 3766 3802 3846 3816
rect 3766 3796 3780 3802
rect 2464 3756 3780 3796
rect 2464 3750 2478 3756
rect 2398 3736 2478 3750
rect 3766 3750 3780 3756
rect 3832 3796 3846 3802
rect 3832 3756 6248 3796
rect 3832 3750 3846 3756
rect 3766 3736 3846 3750
rect 574 3502 654 3516
rect 574 3496 588 3502
rect 498 3456 588 3496
rect 574 3450 588 3456
rect 640 3496 654 3502
rect 1942 3502 2022 3516
rect 1942 3496 1956 3502
rect 640 3456 1956 3496
rect 640 3450 654 3456
rect 574 3436 654 3450
rect 1942 3450 1956 3456
rect 2008 3496 2022 3502
rect 2854 3502 2934 3516
rect 2854 3496 2868 3502
rect 2008 3456 2868 3496
rect 2008 3450 2022 3456
rect 1942 3436 2022 3450
rect 2854 3450 2868 3456
rect 2920 3496 2934 3502
rect 3310 3502 3390 3516
rect 3310 3496 3324 3502
rect 2920 3456 3324 3496
rect 2920 3450 2934 3456
rect 2854 3436 2934 3450
rect 3310 3450 3324 3456
rect 3376 3496 3390 3502
rect 3376 3456 6248 3496
rect 3376 3450 3390 3456
rect 3310 3436 3390 3450
rect 720 2604 800 2618
rect 720 2598 734 2604
rect 700 2558 734 2598
rect 720 2552 734 2558
rect 786 2598 800 2604
rect 2088 2604 2168 2618
rect 2088 2598 2102 2604
rect 786 2558 2102 2598
rect 786 2552 800 2558
rect 720 2538 800 2552
rect 2088 2552 2102 2558
rect 2154 2598 2168 2604
rect 3000 2604 3080 2618
rect 3000 2598 3014 2604
rect 2154 2558 3014 2598
rect 2154 2552 2168 2558
rect 2088 2538 2168 2552
rect 3000 2552 3014 2558
rect 3066 2598 3080 2604
rect 3456 2604 3536 2618
rect 3456 2598 3470 2604
rect 3066 2558 3470 2598
rect 3066 2552 3080 2558
rect 3000 2538 3080 2552
rect 3456 2552 3470 2558
rect 3522 2598 3536 2604
rect 5708 2604 5788 2618
rect 5708 2598 5722 2604
rect 3522 2558 5722 2598
rect 3522 2552 3536 2558
rect 3456 2538 3536 2552
rect 5708 2552 5722 2558
rect 5774 2598 5788 2604
rect 5774 2558 6248 2598
rect 5774 2552 5788 2558
rect 5708 2538 5788 2552
rect 1176 2304 1256 2318
rect 1176 2298 1190 2304
rect 1156 2258 1190 2298
rect 1176 2252 1190 2258
rect 1242 2298 1256 2304
rect 1632 2304 1712 2318
rect 1632 2298 1646 2304
rect 1242 2258 1646 2298
rect 1242 2252 1256 2258
rect 1176 2238 1256 2252
rect 1632 2252 1646 2258
rect 1698 2298 1712 2304
rect 2544 2304 2624 2318
rect 2544 2298 2558 2304
rect 1698 2258 2558 2298
rect 1698 2252 1712 2258
rect 1632 2238 1712 2252
rect 2544 2252 2558 2258
rect 2610 2298 2624 2304
rect 3912 2304 3992 2318
rect 3912 2298 3926 2304
rect 2610 2258 3926 2298
rect 2610 2252 2624 2258
rect 2544 2238 2624 2252
rect 3912 2252 3926 2258
rect 3978 2298 3992 2304
rect 5908 2304 5988 2318
rect 5908 2298 5922 2304
rect 3978 2258 5922 2298
rect 3978 2252 3992 2258
rect 3912 2238 3992 2252
rect 5908 2252 5922 2258
rect 5974 2298 5988 2304
rect 5974 2258 6248 2298
rect 5974 2252 5988 2258
rect 5908 2238 5988 2252
rect 428 2004 508 2018
rect 428 1952 442 2004
rect 494 1998 508 2004
rect 884 2004 964 2018
rect 884 1998 898 2004
rect 494 1958 898 1998
rect 494 1952 508 1958
rect 428 1938 508 1952
rect 884 1952 898 1958
rect 950 1998 964 2004
rect 1340 2004 1420 2018
rect 1340 1998 1354 2004
rect 950 1958 1354 1998
rect 950 1952 964 1958
rect 884 1938 964 1952
rect 1340 1952 1354 1958
rect 1406 1998 1420 2004
rect 1796 2004 1876 2018
rect 1796 1998 1810 2004
rect 1406 1958 1810 1998
rect 1406 1952 1420 1958
rect 1340 1938 1420 1952
rect 1796 1952 1810 1958
rect 1862 1998 1876 2004
rect 2252 2004 2332 2018
rect 2252 1998 2266 2004
rect 1862 1958 2266 1998
rect 1862 1952 1876 1958
rect 1796 1938 1876 1952
rect 2252 1952 2266 1958
rect 2318 1998 2332 2004
rect 2708 2004 2788 2018
rect 2708 1998 2722 2004
rect 2318 1958 2722 1998
rect 2318 1952 2332 1958
rect 2252 1938 2332 1952
rect 2708 1952 2722 1958
rect 2774 1998 2788 2004
rect 3164 2004 3244 2018
rect 3164 1998 3178 2004
rect 2774 1958 3178 1998
rect 2774 1952 2788 1958
rect 2708 1938 2788 1952
rect 3164 1952 3178 1958
rect 3230 1998 3244 2004
rect 3620 2004 3700 2018
rect 3620 1998 3634 2004
rect 3230 1958 3634 1998
rect 3230 1952 3244 1958
rect 3164 1938 3244 1952
rect 3620 1952 3634 1958
rect 3686 1998 3700 2004
rect 5308 2004 5388 2018
rect 5308 1998 5322 2004
rect 3686 1958 5322 1998
rect 3686 1952 3700 1958
rect 3620 1938 3700 1952
rect 5308 1952 5322 1958
rect 5374 1998 5388 2004
rect 5374 1958 6248 1998
rect 5374 1952 5388 1958
rect 5308 1938 5388 1952
rect -100 1664 6248 1678
rect -100 1612 20 1664
rect 260 1612 5522 1664
rect 5574 1612 6248 1664
rect -100 1598 6248 1612
rect 218 1464 298 1478
rect 218 1458 232 1464
rect 42 1418 232 1458
rect 218 1412 232 1418
rect 284 1458 298 1464
rect 874 1464 954 1478
rect 874 1458 888 1464
rect 284 1418 888 1458
rect 284 1412 298 1418
rect 218 1398 298 1412
rect 874 1412 888 1418
rect 940 1458 954 1464
rect 1530 1464 1610 1478
rect 1530 1458 1544 1464
rect 940 1418 1544 1458
rect 940 1412 954 1418
rect 874 1398 954 1412
rect 1530 1412 1544 1418
rect 1596 1458 1610 1464
rect 2186 1464 2266 1478
rect 2186 1458 2200 1464
rect 1596 1418 2200 1458
rect 1596 1412 1610 1418
rect 1530 1398 1610 1412
rect 2186 1412 2200 1418
rect 2252 1458 2266 1464
rect 2842 1464 2922 1478
rect 2842 1458 2856 1464
rect 2252 1418 2856 1458
rect 2252 1412 2266 1418
rect 2186 1398 2266 1412
rect 2842 1412 2856 1418
rect 2908 1458 2922 1464
rect 3498 1464 3578 1478
rect 3498 1458 3512 1464
rect 2908 1418 3512 1458
rect 2908 1412 2922 1418
rect 2842 1398 2922 1412
rect 3498 1412 3512 1418
rect 3564 1458 3578 1464
rect 4154 1464 4234 1478
rect 4154 1458 4168 1464
rect 3564 1418 4168 1458
rect 3564 1412 3578 1418
rect 3498 1398 3578 1412
rect 4154 1412 4168 1418
rect 4220 1458 4234 1464
rect 4810 1464 4890 1478
rect 4810 1458 4824 1464
rect 4220 1418 4824 1458
rect 4220 1412 4234 1418
rect 4154 1398 4234 1412
rect 4810 1412 4824 1418
rect 4876 1458 4890 1464
rect 4876 1418 6248 1458
rect 4876 1412 4890 1418
rect 4810 1398 4890 1412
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
transform 1 0 158 0 1 3019
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMD_R
timestamp 0
transform 1 0 4262 0 1 3019
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN1_1
timestamp 0
transform 1 0 614 0 1 3019
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN1_2
timestamp 0
transform 1 0 1982 0 1 3019
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN1_3
timestamp 0
transform 1 0 2894 0 1 3019
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN1_4
timestamp 0
transform 1 0 3350 0 1 3019
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN2_1
timestamp 0
transform 1 0 1070 0 1 3019
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN2_2
timestamp 0
transform 1 0 1526 0 1 3019
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN2_3
timestamp 0
transform 1 0 2438 0 1 3019
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN2_4
timestamp 0
transform 1 0 3806 0 1 3019
box -158 -307 158 307
use sky130_fd_pr__pfet_01v8_CC7TQX  XMP1_1
timestamp 0
transform 1 0 3806 0 1 5912
box -194 -698 194 664
use sky130_fd_pr__pfet_01v8_CC7TQX  XMP2_1
timestamp 0
transform 1 0 4262 0 1 5912
box -194 -698 194 664
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_1
timestamp 0
transform 1 0 258 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_2
timestamp 0
transform 1 0 914 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_3
timestamp 0
transform 1 0 1570 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_4
timestamp 0
transform 1 0 2226 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_5
timestamp 0
transform 1 0 2882 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_6
timestamp 0
transform 1 0 3538 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_7
timestamp 0
transform 1 0 4194 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_8
timestamp 0
transform 1 0 4850 0 1 631
box -258 -657 258 657
<< labels >>
flabel metal2 6168 4436 6248 4516 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 6168 -540 6248 -460 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 6168 3456 6248 3496 0 FreeSans 320 0 0 0 inp
port 3 nsew
flabel metal2 6168 3756 6248 3796 0 FreeSans 320 0 0 0 inn
port 4 nsew
flabel metal2 6168 1418 6248 1458 0 FreeSans 320 0 0 0 nb
port 5 nsew
flabel metal2 6168 2558 6248 2598 0 FreeSans 320 0 0 0 out
port 6 nsew
flabel metal2 6168 2258 6248 2298 0 FreeSans 320 0 0 0 outd
port 7 nsew
flabel metal2 6168 -180 6248 -140 0 FreeSans 320 0 0 0 tail
<< properties >>
string hk_order_pair DABBABAABD
string hk_ports vdd 22.38 vss -2.5 inp 17.38 inn 18.88 nb 7.19 out 12.89 outd 11.39
string hk_xb 31.24
<< end >>
