magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -941 8059 1659 8079
rect 3734 8059 6334 8079
rect -951 7899 6994 8059
rect -1227 7879 6994 7899
rect -1237 7509 6994 7879
rect -1260 7101 6994 7509
rect -1288 6541 6994 7101
rect -1320 6521 6994 6541
rect -1700 -1640 6994 6521
rect -1600 -1900 5454 -1640
<< nwell >>
rect -340 -640 4194 4821
<< psubdiff >>
rect -60 5238 492 5281
rect -60 5204 -20 5238
rect 452 5204 492 5238
rect -60 5161 492 5204
<< nsubdiff >>
rect -60 3271 1350 3314
rect -60 3237 -20 3271
rect 1310 3237 1350 3271
rect -60 3194 1350 3237
rect -60 1464 4054 1507
rect -60 1430 -20 1464
rect 4014 1430 4054 1464
rect -60 1387 4054 1430
rect -300 1267 1648 1307
rect -300 1264 -257 1267
rect -223 1264 1571 1267
rect 1605 1264 1648 1267
rect -300 1230 -260 1264
rect 1608 1230 1648 1264
rect -300 -523 -257 1230
rect -223 1187 1571 1230
rect -223 -480 -180 1187
rect 1528 -480 1571 1187
rect -223 -523 1571 -480
rect 1605 -523 1648 1230
rect -300 -557 -260 -523
rect 1608 -557 1648 -523
rect -300 -560 -257 -557
rect -223 -560 1571 -557
rect 1605 -560 1648 -557
rect -300 -600 1648 -560
<< psubdiffcont >>
rect -20 5204 452 5238
<< nsubdiffcont >>
rect -20 3237 1310 3271
rect -20 1430 4014 1464
rect -257 1264 -223 1267
rect 1571 1264 1605 1267
rect -260 1230 1608 1264
rect -257 -523 -223 1230
rect 1571 -523 1605 1230
rect -260 -557 1608 -523
rect -257 -560 -223 -557
rect 1571 -560 1605 -557
<< locali >>
rect -40 5238 472 5255
rect -40 5204 -20 5238
rect 452 5204 472 5238
rect -40 5187 472 5204
rect -40 3271 1330 3288
rect -40 3237 -20 3271
rect 1310 3237 1330 3271
rect -40 3220 1330 3237
rect -40 1464 4034 1481
rect -40 1430 -20 1464
rect 4014 1430 4034 1464
rect -40 1413 4034 1430
rect -274 1281 -206 1287
rect 1554 1281 1622 1287
rect -280 1267 1628 1281
rect -280 1264 -257 1267
rect -223 1264 1571 1267
rect 1605 1264 1628 1267
rect -280 1230 -260 1264
rect 1608 1230 1628 1264
rect -280 1213 -257 1230
rect -274 -506 -257 1213
rect -280 -523 -257 -506
rect -223 1213 1571 1230
rect -223 -506 -206 1213
rect 1554 -506 1571 1213
rect -223 -523 1571 -506
rect 1605 1213 1628 1230
rect 1605 -506 1622 1213
rect 1605 -523 1628 -506
rect -280 -557 -260 -523
rect 1608 -557 1628 -523
rect -280 -560 -257 -557
rect -223 -560 1571 -557
rect 1605 -560 1628 -557
rect -280 -574 1628 -560
rect -274 -580 -206 -574
rect 1554 -580 1622 -574
<< viali >>
rect -20 5204 452 5238
rect -20 3237 1310 3271
rect -20 1430 4014 1464
rect -257 1264 -223 1267
rect 1571 1264 1605 1267
rect -260 1230 1608 1264
rect -257 -523 -223 1230
rect 1571 -523 1605 1230
rect -260 -557 1608 -523
rect -257 -560 -223 -557
rect 1571 -560 1605 -557
<< metal1 >>
rect 319 6805 399 6819
rect 319 6753 333 6805
rect 385 6753 399 6805
rect 319 6739 399 6753
rect 4994 6805 5074 6819
rect 4994 6753 5008 6805
rect 5060 6753 5074 6805
rect 33 6625 113 6639
rect 33 6573 47 6625
rect 99 6573 113 6625
rect 33 6559 113 6573
rect 43 6229 103 6559
rect 329 6429 389 6739
rect 4794 6625 4874 6639
rect 4794 6573 4808 6625
rect 4860 6573 4874 6625
rect 6 5841 52 5961
rect -28 5827 52 5841
rect -28 5775 -14 5827
rect 38 5775 52 5827
rect -28 5761 52 5775
rect 94 5661 140 5961
rect 292 5841 338 5961
rect 258 5827 338 5841
rect 258 5775 272 5827
rect 324 5775 338 5827
rect 258 5761 338 5775
rect 94 5647 174 5661
rect 94 5595 108 5647
rect 160 5595 174 5647
rect 94 5581 174 5595
rect 380 5481 426 5961
rect 4194 5827 4274 5841
rect 4194 5775 4208 5827
rect 4260 5775 4274 5827
rect 380 5467 460 5481
rect 380 5415 394 5467
rect 446 5415 460 5467
rect 380 5401 460 5415
rect -40 5247 472 5261
rect -40 5238 20 5247
rect 260 5238 472 5247
rect -40 5204 -20 5238
rect 452 5204 472 5238
rect -40 5195 20 5204
rect 260 5195 472 5204
rect -40 5181 472 5195
rect 319 4847 399 4861
rect 319 4795 333 4847
rect 385 4795 399 4847
rect 319 4781 399 4795
rect 605 4847 685 4861
rect 605 4795 619 4847
rect 671 4795 685 4847
rect 605 4781 685 4795
rect 891 4847 971 4861
rect 891 4795 905 4847
rect 957 4795 971 4847
rect 891 4781 971 4795
rect 1177 4847 1257 4861
rect 1177 4795 1191 4847
rect 1243 4795 1257 4847
rect 1177 4781 1257 4795
rect 33 4667 113 4681
rect 33 4615 47 4667
rect 99 4615 113 4667
rect 33 4601 113 4615
rect 43 4471 103 4601
rect 329 4471 389 4781
rect 615 4471 675 4781
rect 901 4471 961 4781
rect 1187 4471 1247 4781
rect 6 3874 52 3994
rect -28 3860 52 3874
rect -28 3808 -14 3860
rect 38 3808 52 3860
rect -28 3794 52 3808
rect 94 3694 140 3994
rect 292 3874 338 3994
rect 258 3860 338 3874
rect 258 3808 272 3860
rect 324 3808 338 3860
rect 258 3794 338 3808
rect 94 3680 174 3694
rect 94 3628 108 3680
rect 160 3628 174 3680
rect 94 3614 174 3628
rect 380 3514 426 3994
rect 578 3874 624 3994
rect 544 3860 624 3874
rect 544 3808 558 3860
rect 610 3808 624 3860
rect 544 3794 624 3808
rect 666 3514 712 3994
rect 864 3874 910 3994
rect 830 3860 910 3874
rect 830 3808 844 3860
rect 896 3808 910 3860
rect 830 3794 910 3808
rect 952 3514 998 3994
rect 1150 3874 1196 3994
rect 1116 3860 1196 3874
rect 1116 3808 1130 3860
rect 1182 3808 1196 3860
rect 1116 3794 1196 3808
rect 1238 3514 1284 3994
rect 4194 3860 4274 5775
rect 4194 3808 4208 3860
rect 4260 3808 4274 3860
rect 380 3500 460 3514
rect 380 3448 394 3500
rect 446 3448 460 3500
rect 380 3434 460 3448
rect 666 3500 746 3514
rect 666 3448 680 3500
rect 732 3448 746 3500
rect 666 3434 746 3448
rect 952 3500 1032 3514
rect 952 3448 966 3500
rect 1018 3448 1032 3500
rect 952 3434 1032 3448
rect 1238 3500 1318 3514
rect 1238 3448 1252 3500
rect 1304 3448 1318 3500
rect 1238 3434 1318 3448
rect -40 3280 1330 3294
rect -40 3271 20 3280
rect 260 3271 1330 3280
rect -40 3237 -20 3271
rect 1310 3237 1330 3271
rect -40 3228 20 3237
rect 260 3228 1330 3237
rect -40 3214 1330 3228
rect 579 3080 659 3094
rect 579 3054 593 3080
rect 59 3028 593 3054
rect 645 3054 659 3080
rect 1957 3080 2037 3094
rect 1957 3054 1971 3080
rect 645 3028 1179 3054
rect 59 2884 1179 3028
rect 1437 3028 1971 3054
rect 2023 3054 2037 3080
rect 3335 3080 3415 3094
rect 3335 3054 3349 3080
rect 2023 3028 2557 3054
rect 1437 2884 2557 3028
rect 2815 3028 3349 3054
rect 3401 3054 3415 3080
rect 3401 3028 3935 3054
rect 2815 2884 3935 3028
rect 6 1887 52 2007
rect -28 1873 52 1887
rect -28 1821 -14 1873
rect 38 1821 52 1873
rect -28 1807 52 1821
rect 124 1707 170 2007
rect 242 1887 288 2007
rect 208 1873 288 1887
rect 208 1821 222 1873
rect 274 1821 288 1873
rect 208 1807 288 1821
rect 360 1707 406 2007
rect 478 1887 524 2007
rect 444 1873 524 1887
rect 444 1821 458 1873
rect 510 1821 524 1873
rect 444 1807 524 1821
rect 596 1707 642 2007
rect 714 1887 760 2007
rect 680 1873 760 1887
rect 680 1821 694 1873
rect 746 1821 760 1873
rect 680 1807 760 1821
rect 832 1707 878 2007
rect 950 1887 996 2007
rect 916 1873 996 1887
rect 916 1821 930 1873
rect 982 1821 996 1873
rect 916 1807 996 1821
rect 1068 1707 1114 2007
rect 1186 1887 1232 2007
rect 1384 1887 1430 2007
rect 1152 1873 1232 1887
rect 1152 1821 1166 1873
rect 1218 1821 1232 1873
rect 1152 1807 1232 1821
rect 1350 1873 1430 1887
rect 1350 1821 1364 1873
rect 1416 1821 1430 1873
rect 1350 1807 1430 1821
rect 1502 1707 1548 2007
rect 1620 1887 1666 2007
rect 1586 1873 1666 1887
rect 1586 1821 1600 1873
rect 1652 1821 1666 1873
rect 1586 1807 1666 1821
rect 1738 1707 1784 2007
rect 1856 1887 1902 2007
rect 1822 1873 1902 1887
rect 1822 1821 1836 1873
rect 1888 1821 1902 1873
rect 1822 1807 1902 1821
rect 1974 1707 2020 2007
rect 2092 1887 2138 2007
rect 2058 1873 2138 1887
rect 2058 1821 2072 1873
rect 2124 1821 2138 1873
rect 2058 1807 2138 1821
rect 2210 1707 2256 2007
rect 2328 1887 2374 2007
rect 2294 1873 2374 1887
rect 2294 1821 2308 1873
rect 2360 1821 2374 1873
rect 2294 1807 2374 1821
rect 2446 1707 2492 2007
rect 2564 1887 2610 2007
rect 2762 1887 2808 2007
rect 2530 1873 2610 1887
rect 2530 1821 2544 1873
rect 2596 1821 2610 1873
rect 2530 1807 2610 1821
rect 2728 1873 2808 1887
rect 2728 1821 2742 1873
rect 2794 1821 2808 1873
rect 2728 1807 2808 1821
rect 2880 1707 2926 2007
rect 2998 1887 3044 2007
rect 2964 1873 3044 1887
rect 2964 1821 2978 1873
rect 3030 1821 3044 1873
rect 2964 1807 3044 1821
rect 3116 1707 3162 2007
rect 3234 1887 3280 2007
rect 3200 1873 3280 1887
rect 3200 1821 3214 1873
rect 3266 1821 3280 1873
rect 3200 1807 3280 1821
rect 3352 1707 3398 2007
rect 3470 1887 3516 2007
rect 3436 1873 3516 1887
rect 3436 1821 3450 1873
rect 3502 1821 3516 1873
rect 3436 1807 3516 1821
rect 3588 1707 3634 2007
rect 3706 1887 3752 2007
rect 3672 1873 3752 1887
rect 3672 1821 3686 1873
rect 3738 1821 3752 1873
rect 3672 1807 3752 1821
rect 3824 1707 3870 2007
rect 3942 1887 3988 2007
rect 3908 1873 3988 1887
rect 3908 1821 3922 1873
rect 3974 1821 3988 1873
rect 3908 1807 3988 1821
rect 124 1693 204 1707
rect 124 1641 138 1693
rect 190 1641 204 1693
rect 124 1627 204 1641
rect 360 1693 440 1707
rect 360 1641 374 1693
rect 426 1641 440 1693
rect 360 1627 440 1641
rect 596 1693 676 1707
rect 596 1641 610 1693
rect 662 1641 676 1693
rect 596 1627 676 1641
rect 832 1693 912 1707
rect 832 1641 846 1693
rect 898 1641 912 1693
rect 832 1627 912 1641
rect 1068 1693 1148 1707
rect 1068 1641 1082 1693
rect 1134 1641 1148 1693
rect 1068 1627 1148 1641
rect 1502 1693 1582 1707
rect 1502 1641 1516 1693
rect 1568 1641 1582 1693
rect 1502 1627 1582 1641
rect 1738 1693 1818 1707
rect 1738 1641 1752 1693
rect 1804 1641 1818 1693
rect 1738 1627 1818 1641
rect 1974 1693 2054 1707
rect 1974 1641 1988 1693
rect 2040 1641 2054 1693
rect 1974 1627 2054 1641
rect 2210 1693 2290 1707
rect 2210 1641 2224 1693
rect 2276 1641 2290 1693
rect 2210 1627 2290 1641
rect 2446 1693 2526 1707
rect 2446 1641 2460 1693
rect 2512 1641 2526 1693
rect 2446 1627 2526 1641
rect 2880 1693 2960 1707
rect 2880 1641 2894 1693
rect 2946 1641 2960 1693
rect 2880 1627 2960 1641
rect 3116 1693 3196 1707
rect 3116 1641 3130 1693
rect 3182 1641 3196 1693
rect 3116 1627 3196 1641
rect 3352 1693 3432 1707
rect 3352 1641 3366 1693
rect 3418 1641 3432 1693
rect 3352 1627 3432 1641
rect 3588 1693 3668 1707
rect 3588 1641 3602 1693
rect 3654 1641 3668 1693
rect 3588 1627 3668 1641
rect 3824 1693 3904 1707
rect 3824 1641 3838 1693
rect 3890 1641 3904 1693
rect 3824 1627 3904 1641
rect 4194 1693 4274 3808
rect 4394 5647 4474 5661
rect 4394 5595 4408 5647
rect 4460 5595 4474 5647
rect 4394 3680 4474 5595
rect 4394 3628 4408 3680
rect 4460 3628 4474 3680
rect 4394 3614 4474 3628
rect 4594 5467 4674 5481
rect 4594 5415 4608 5467
rect 4660 5415 4674 5467
rect 4594 3500 4674 5415
rect 4794 4847 4874 6573
rect 4794 4795 4808 4847
rect 4860 4795 4874 4847
rect 4794 4781 4874 4795
rect 4994 4667 5074 6753
rect 4994 4615 5008 4667
rect 5060 4615 5074 4667
rect 4994 4601 5074 4615
rect 4594 3448 4608 3500
rect 4660 3448 4674 3500
rect 4594 3434 4674 3448
rect 4194 1641 4208 1693
rect 4260 1641 4274 1693
rect 4194 1627 4274 1641
rect 5194 3280 5274 3294
rect 5194 3228 5208 3280
rect 5260 3228 5274 3280
rect -40 1473 4034 1487
rect -40 1464 20 1473
rect 260 1464 4034 1473
rect -40 1430 -20 1464
rect 4014 1430 4034 1464
rect -40 1421 20 1430
rect 260 1421 4034 1430
rect -40 1407 4034 1421
rect 5194 1473 5274 3228
rect 5194 1421 5208 1473
rect 5260 1421 5274 1473
rect -280 1267 1628 1287
rect -280 1264 -257 1267
rect -223 1264 1571 1267
rect 1605 1264 1628 1267
rect -280 1230 -260 1264
rect 1608 1230 1628 1264
rect -280 -314 -257 1230
rect -223 1207 1571 1230
rect -223 -314 -200 1207
rect 634 1073 714 1087
rect 634 1047 648 1073
rect 62 1021 648 1047
rect 700 1047 714 1073
rect 700 1021 1286 1047
rect 62 877 1286 1021
rect 6 -300 52 0
rect 264 -120 310 0
rect 264 -134 344 -120
rect 264 -186 278 -134
rect 330 -186 344 -134
rect 264 -200 344 -186
rect 522 -300 568 0
rect 780 -120 826 0
rect 780 -134 860 -120
rect 780 -186 794 -134
rect 846 -186 860 -134
rect 780 -200 860 -186
rect 1038 -300 1084 0
rect 1296 -120 1342 0
rect 1296 -134 1376 -120
rect 1296 -186 1310 -134
rect 1362 -186 1376 -134
rect 1296 -200 1376 -186
rect -280 -366 -266 -314
rect -214 -366 -200 -314
rect -280 -523 -257 -366
rect -223 -500 -200 -366
rect -28 -314 52 -300
rect -28 -366 -14 -314
rect 38 -366 52 -314
rect -28 -380 52 -366
rect 488 -314 568 -300
rect 488 -366 502 -314
rect 554 -366 568 -314
rect 488 -380 568 -366
rect 1004 -314 1084 -300
rect 1004 -366 1018 -314
rect 1070 -366 1084 -314
rect 1004 -380 1084 -366
rect 1548 -314 1571 1207
rect 1605 -314 1628 1230
rect 1548 -366 1562 -314
rect 1614 -366 1628 -314
rect 1548 -500 1571 -366
rect -223 -523 1571 -500
rect 1605 -523 1628 -366
rect 5194 -314 5274 1421
rect 5394 1873 5474 1887
rect 5394 1821 5408 1873
rect 5460 1821 5474 1873
rect 5394 -134 5474 1821
rect 5394 -186 5408 -134
rect 5460 -186 5474 -134
rect 5394 -200 5474 -186
rect 5194 -366 5208 -314
rect 5260 -366 5274 -314
rect 5194 -380 5274 -366
rect -280 -557 -260 -523
rect 1608 -557 1628 -523
rect -280 -560 -257 -557
rect -223 -560 1571 -557
rect 1605 -560 1628 -557
rect -280 -580 1628 -560
<< via1 >>
rect 333 6753 385 6805
rect 5008 6753 5060 6805
rect 47 6573 99 6625
rect 4808 6573 4860 6625
rect -14 5775 38 5827
rect 272 5775 324 5827
rect 108 5595 160 5647
rect 4208 5775 4260 5827
rect 394 5415 446 5467
rect 20 5238 260 5247
rect 20 5204 260 5238
rect 20 5195 260 5204
rect 333 4795 385 4847
rect 619 4795 671 4847
rect 905 4795 957 4847
rect 1191 4795 1243 4847
rect 47 4615 99 4667
rect -14 3808 38 3860
rect 272 3808 324 3860
rect 108 3628 160 3680
rect 558 3808 610 3860
rect 844 3808 896 3860
rect 1130 3808 1182 3860
rect 4208 3808 4260 3860
rect 394 3448 446 3500
rect 680 3448 732 3500
rect 966 3448 1018 3500
rect 1252 3448 1304 3500
rect 20 3271 260 3280
rect 20 3237 260 3271
rect 20 3228 260 3237
rect 593 3028 645 3080
rect 1971 3028 2023 3080
rect 3349 3028 3401 3080
rect -14 1821 38 1873
rect 222 1821 274 1873
rect 458 1821 510 1873
rect 694 1821 746 1873
rect 930 1821 982 1873
rect 1166 1821 1218 1873
rect 1364 1821 1416 1873
rect 1600 1821 1652 1873
rect 1836 1821 1888 1873
rect 2072 1821 2124 1873
rect 2308 1821 2360 1873
rect 2544 1821 2596 1873
rect 2742 1821 2794 1873
rect 2978 1821 3030 1873
rect 3214 1821 3266 1873
rect 3450 1821 3502 1873
rect 3686 1821 3738 1873
rect 3922 1821 3974 1873
rect 138 1641 190 1693
rect 374 1641 426 1693
rect 610 1641 662 1693
rect 846 1641 898 1693
rect 1082 1641 1134 1693
rect 1516 1641 1568 1693
rect 1752 1641 1804 1693
rect 1988 1641 2040 1693
rect 2224 1641 2276 1693
rect 2460 1641 2512 1693
rect 2894 1641 2946 1693
rect 3130 1641 3182 1693
rect 3366 1641 3418 1693
rect 3602 1641 3654 1693
rect 3838 1641 3890 1693
rect 4408 5595 4460 5647
rect 4408 3628 4460 3680
rect 4608 5415 4660 5467
rect 4808 4795 4860 4847
rect 5008 4615 5060 4667
rect 4608 3448 4660 3500
rect 4208 1641 4260 1693
rect 5208 3228 5260 3280
rect 20 1464 260 1473
rect 20 1430 260 1464
rect 20 1421 260 1430
rect 5208 1421 5260 1473
rect 648 1021 700 1073
rect 278 -186 330 -134
rect 794 -186 846 -134
rect 1310 -186 1362 -134
rect -266 -366 -257 -314
rect -257 -366 -223 -314
rect -223 -366 -214 -314
rect -14 -366 38 -314
rect 502 -366 554 -314
rect 1018 -366 1070 -314
rect 1562 -366 1571 -314
rect 1571 -366 1605 -314
rect 1605 -366 1614 -314
rect 5408 1821 5460 1873
rect 5408 -186 5460 -134
rect 5208 -366 5260 -314
<< metal2 >>
rect 319 6805 399 6819
rect 319 6799 333 6805
rect 309 6759 333 6799
rect 319 6753 333 6759
rect 385 6799 399 6805
rect 4994 6805 5074 6819
rect 4994 6799 5008 6805
rect 385 6759 5008 6799
rect 385 6753 399 6759
rect 319 6739 399 6753
rect 4994 6753 5008 6759
rect 5060 6799 5074 6805
rect 5060 6759 5734 6799
rect 5060 6753 5074 6759
rect 4994 6739 5074 6753
rect 33 6625 113 6639
rect 33 6619 47 6625
rect 23 6579 47 6619
rect 33 6573 47 6579
rect 99 6619 113 6625
rect 4794 6625 4874 6639
rect 4794 6619 4808 6625
rect 99 6579 4808 6619
rect 99 6573 113 6579
rect 33 6559 113 6573
rect 4794 6573 4808 6579
rect 4860 6619 4874 6625
rect 4860 6579 5734 6619
rect 4860 6573 4874 6579
rect 4794 6559 4874 6573
rect -28 5827 52 5841
rect -28 5775 -14 5827
rect 38 5821 52 5827
rect 258 5827 338 5841
rect 258 5821 272 5827
rect 38 5781 272 5821
rect 38 5775 52 5781
rect -28 5761 52 5775
rect 258 5775 272 5781
rect 324 5821 338 5827
rect 4194 5827 4274 5841
rect 4194 5821 4208 5827
rect 324 5781 4208 5821
rect 324 5775 338 5781
rect 258 5761 338 5775
rect 4194 5775 4208 5781
rect 4260 5821 4274 5827
rect 4260 5781 5734 5821
rect 4260 5775 4274 5781
rect 4194 5761 4274 5775
rect 94 5647 174 5661
rect 94 5641 108 5647
rect 74 5601 108 5641
rect 94 5595 108 5601
rect 160 5641 174 5647
rect 4394 5647 4474 5661
rect 4394 5641 4408 5647
rect 160 5601 4408 5641
rect 160 5595 174 5601
rect 94 5581 174 5595
rect 4394 5595 4408 5601
rect 4460 5641 4474 5647
rect 4460 5601 5734 5641
rect 4460 5595 4474 5601
rect 4394 5581 4474 5595
rect 380 5467 460 5481
rect 380 5461 394 5467
rect 360 5421 394 5461
rect 380 5415 394 5421
rect 446 5461 460 5467
rect 4594 5467 4674 5481
rect 4594 5461 4608 5467
rect 446 5421 4608 5461
rect 446 5415 460 5421
rect 380 5401 460 5415
rect 4594 5415 4608 5421
rect 4660 5461 4674 5467
rect 4660 5421 5734 5461
rect 4660 5415 4674 5421
rect 4594 5401 4674 5415
rect -440 5247 5734 5261
rect -440 5195 20 5247
rect 260 5195 5734 5247
rect -440 5181 5734 5195
rect 319 4847 399 4861
rect 319 4841 333 4847
rect 309 4801 333 4841
rect 319 4795 333 4801
rect 385 4841 399 4847
rect 605 4847 685 4861
rect 605 4841 619 4847
rect 385 4801 619 4841
rect 385 4795 399 4801
rect 319 4781 399 4795
rect 605 4795 619 4801
rect 671 4841 685 4847
rect 891 4847 971 4861
rect 891 4841 905 4847
rect 671 4801 905 4841
rect 671 4795 685 4801
rect 605 4781 685 4795
rect 891 4795 905 4801
rect 957 4841 971 4847
rect 1177 4847 1257 4861
rect 1177 4841 1191 4847
rect 957 4801 1191 4841
rect 957 4795 971 4801
rect 891 4781 971 4795
rect 1177 4795 1191 4801
rect 1243 4841 1257 4847
rect 4794 4847 4874 4861
rect 4794 4841 4808 4847
rect 1243 4801 4808 4841
rect 1243 4795 1257 4801
rect 1177 4781 1257 4795
rect 4794 4795 4808 4801
rect 4860 4841 4874 4847
rect 4860 4801 5734 4841
rect 4860 4795 4874 4801
rect 4794 4781 4874 4795
rect 33 4667 113 4681
rect 33 4661 47 4667
rect 23 4621 47 4661
rect 33 4615 47 4621
rect 99 4661 113 4667
rect 4994 4667 5074 4681
rect 4994 4661 5008 4667
rect 99 4621 5008 4661
rect 99 4615 113 4621
rect 33 4601 113 4615
rect 4994 4615 5008 4621
rect 5060 4661 5074 4667
rect 5060 4621 5734 4661
rect 5060 4615 5074 4621
rect 4994 4601 5074 4615
rect -28 3860 52 3874
rect -28 3808 -14 3860
rect 38 3854 52 3860
rect 258 3860 338 3874
rect 258 3854 272 3860
rect 38 3814 272 3854
rect 38 3808 52 3814
rect -28 3794 52 3808
rect 258 3808 272 3814
rect 324 3854 338 3860
rect 544 3860 624 3874
rect 544 3854 558 3860
rect 324 3814 558 3854
rect 324 3808 338 3814
rect 258 3794 338 3808
rect 544 3808 558 3814
rect 610 3854 624 3860
rect 830 3860 910 3874
rect 830 3854 844 3860
rect 610 3814 844 3854
rect 610 3808 624 3814
rect 544 3794 624 3808
rect 830 3808 844 3814
rect 896 3854 910 3860
rect 1116 3860 1196 3874
rect 1116 3854 1130 3860
rect 896 3814 1130 3854
rect 896 3808 910 3814
rect 830 3794 910 3808
rect 1116 3808 1130 3814
rect 1182 3854 1196 3860
rect 4194 3860 4274 3874
rect 4194 3854 4208 3860
rect 1182 3814 4208 3854
rect 1182 3808 1196 3814
rect 1116 3794 1196 3808
rect 4194 3808 4208 3814
rect 4260 3854 4274 3860
rect 4260 3814 5734 3854
rect 4260 3808 4274 3814
rect 4194 3794 4274 3808
rect 94 3680 174 3694
rect 94 3674 108 3680
rect 74 3634 108 3674
rect 94 3628 108 3634
rect 160 3674 174 3680
rect 4394 3680 4474 3694
rect 4394 3674 4408 3680
rect 160 3634 4408 3674
rect 160 3628 174 3634
rect 94 3614 174 3628
rect 4394 3628 4408 3634
rect 4460 3674 4474 3680
rect 4460 3634 5734 3674
rect 4460 3628 4474 3634
rect 4394 3614 4474 3628
rect 380 3500 460 3514
rect 380 3494 394 3500
rect 360 3454 394 3494
rect 380 3448 394 3454
rect 446 3494 460 3500
rect 666 3500 746 3514
rect 666 3494 680 3500
rect 446 3454 680 3494
rect 446 3448 460 3454
rect 380 3434 460 3448
rect 666 3448 680 3454
rect 732 3494 746 3500
rect 952 3500 1032 3514
rect 952 3494 966 3500
rect 732 3454 966 3494
rect 732 3448 746 3454
rect 666 3434 746 3448
rect 952 3448 966 3454
rect 1018 3494 1032 3500
rect 1238 3500 1318 3514
rect 1238 3494 1252 3500
rect 1018 3454 1252 3494
rect 1018 3448 1032 3454
rect 952 3434 1032 3448
rect 1238 3448 1252 3454
rect 1304 3494 1318 3500
rect 4594 3500 4674 3514
rect 4594 3494 4608 3500
rect 1304 3454 4608 3494
rect 1304 3448 1318 3454
rect 1238 3434 1318 3448
rect 4594 3448 4608 3454
rect 4660 3494 4674 3500
rect 4660 3454 5734 3494
rect 4660 3448 4674 3454
rect 4594 3434 4674 3448
rect -440 3280 5734 3294
rect -440 3228 20 3280
rect 260 3228 5208 3280
rect 5260 3228 5734 3280
rect -440 3214 5734 3228
rect 579 3080 659 3094
rect 579 3074 593 3080
rect 39 3034 593 3074
rect 579 3028 593 3034
rect 645 3074 659 3080
rect 1957 3080 2037 3094
rect 1957 3074 1971 3080
rect 645 3034 1971 3074
rect 645 3028 659 3034
rect 579 3014 659 3028
rect 1957 3028 1971 3034
rect 2023 3074 2037 3080
rect 3335 3080 3415 3094
rect 3335 3074 3349 3080
rect 2023 3034 3349 3074
rect 2023 3028 2037 3034
rect 1957 3014 2037 3028
rect 3335 3028 3349 3034
rect 3401 3074 3415 3080
rect 3401 3034 5734 3074
rect 3401 3028 3415 3034
rect 3335 3014 3415 3028
rect -28 1873 52 1887
rect -28 1821 -14 1873
rect 38 1867 52 1873
rect 208 1873 288 1887
rect 208 1867 222 1873
rect 38 1827 222 1867
rect 38 1821 52 1827
rect -28 1807 52 1821
rect 208 1821 222 1827
rect 274 1867 288 1873
rect 444 1873 524 1887
rect 444 1867 458 1873
rect 274 1827 458 1867
rect 274 1821 288 1827
rect 208 1807 288 1821
rect 444 1821 458 1827
rect 510 1867 524 1873
rect 680 1873 760 1887
rect 680 1867 694 1873
rect 510 1827 694 1867
rect 510 1821 524 1827
rect 444 1807 524 1821
rect 680 1821 694 1827
rect 746 1867 760 1873
rect 916 1873 996 1887
rect 916 1867 930 1873
rect 746 1827 930 1867
rect 746 1821 760 1827
rect 680 1807 760 1821
rect 916 1821 930 1827
rect 982 1867 996 1873
rect 1152 1873 1232 1887
rect 1152 1867 1166 1873
rect 982 1827 1166 1867
rect 982 1821 996 1827
rect 916 1807 996 1821
rect 1152 1821 1166 1827
rect 1218 1867 1232 1873
rect 1350 1873 1430 1887
rect 1350 1867 1364 1873
rect 1218 1827 1364 1867
rect 1218 1821 1232 1827
rect 1152 1807 1232 1821
rect 1350 1821 1364 1827
rect 1416 1867 1430 1873
rect 1586 1873 1666 1887
rect 1586 1867 1600 1873
rect 1416 1827 1600 1867
rect 1416 1821 1430 1827
rect 1350 1807 1430 1821
rect 1586 1821 1600 1827
rect 1652 1867 1666 1873
rect 1822 1873 1902 1887
rect 1822 1867 1836 1873
rect 1652 1827 1836 1867
rect 1652 1821 1666 1827
rect 1586 1807 1666 1821
rect 1822 1821 1836 1827
rect 1888 1867 1902 1873
rect 2058 1873 2138 1887
rect 2058 1867 2072 1873
rect 1888 1827 2072 1867
rect 1888 1821 1902 1827
rect 1822 1807 1902 1821
rect 2058 1821 2072 1827
rect 2124 1867 2138 1873
rect 2294 1873 2374 1887
rect 2294 1867 2308 1873
rect 2124 1827 2308 1867
rect 2124 1821 2138 1827
rect 2058 1807 2138 1821
rect 2294 1821 2308 1827
rect 2360 1867 2374 1873
rect 2530 1873 2610 1887
rect 2530 1867 2544 1873
rect 2360 1827 2544 1867
rect 2360 1821 2374 1827
rect 2294 1807 2374 1821
rect 2530 1821 2544 1827
rect 2596 1867 2610 1873
rect 2728 1873 2808 1887
rect 2728 1867 2742 1873
rect 2596 1827 2742 1867
rect 2596 1821 2610 1827
rect 2530 1807 2610 1821
rect 2728 1821 2742 1827
rect 2794 1867 2808 1873
rect 2964 1873 3044 1887
rect 2964 1867 2978 1873
rect 2794 1827 2978 1867
rect 2794 1821 2808 1827
rect 2728 1807 2808 1821
rect 2964 1821 2978 1827
rect 3030 1867 3044 1873
rect 3200 1873 3280 1887
rect 3200 1867 3214 1873
rect 3030 1827 3214 1867
rect 3030 1821 3044 1827
rect 2964 1807 3044 1821
rect 3200 1821 3214 1827
rect 3266 1867 3280 1873
rect 3436 1873 3516 1887
rect 3436 1867 3450 1873
rect 3266 1827 3450 1867
rect 3266 1821 3280 1827
rect 3200 1807 3280 1821
rect 3436 1821 3450 1827
rect 3502 1867 3516 1873
rect 3672 1873 3752 1887
rect 3672 1867 3686 1873
rect 3502 1827 3686 1867
rect 3502 1821 3516 1827
rect 3436 1807 3516 1821
rect 3672 1821 3686 1827
rect 3738 1867 3752 1873
rect 3908 1873 3988 1887
rect 3908 1867 3922 1873
rect 3738 1827 3922 1867
rect 3738 1821 3752 1827
rect 3672 1807 3752 1821
rect 3908 1821 3922 1827
rect 3974 1867 3988 1873
rect 5394 1873 5474 1887
rect 5394 1867 5408 1873
rect 3974 1827 5408 1867
rect 3974 1821 3988 1827
rect 3908 1807 3988 1821
rect 5394 1821 5408 1827
rect 5460 1867 5474 1873
rect 5460 1827 5734 1867
rect 5460 1821 5474 1827
rect 5394 1807 5474 1821
rect 124 1693 204 1707
rect 124 1687 138 1693
rect 104 1647 138 1687
rect 124 1641 138 1647
rect 190 1687 204 1693
rect 360 1693 440 1707
rect 360 1687 374 1693
rect 190 1647 374 1687
rect 190 1641 204 1647
rect 124 1627 204 1641
rect 360 1641 374 1647
rect 426 1687 440 1693
rect 596 1693 676 1707
rect 596 1687 610 1693
rect 426 1647 610 1687
rect 426 1641 440 1647
rect 360 1627 440 1641
rect 596 1641 610 1647
rect 662 1687 676 1693
rect 832 1693 912 1707
rect 832 1687 846 1693
rect 662 1647 846 1687
rect 662 1641 676 1647
rect 596 1627 676 1641
rect 832 1641 846 1647
rect 898 1687 912 1693
rect 1068 1693 1148 1707
rect 1068 1687 1082 1693
rect 898 1647 1082 1687
rect 898 1641 912 1647
rect 832 1627 912 1641
rect 1068 1641 1082 1647
rect 1134 1687 1148 1693
rect 1502 1693 1582 1707
rect 1502 1687 1516 1693
rect 1134 1647 1516 1687
rect 1134 1641 1148 1647
rect 1068 1627 1148 1641
rect 1502 1641 1516 1647
rect 1568 1687 1582 1693
rect 1738 1693 1818 1707
rect 1738 1687 1752 1693
rect 1568 1647 1752 1687
rect 1568 1641 1582 1647
rect 1502 1627 1582 1641
rect 1738 1641 1752 1647
rect 1804 1687 1818 1693
rect 1974 1693 2054 1707
rect 1974 1687 1988 1693
rect 1804 1647 1988 1687
rect 1804 1641 1818 1647
rect 1738 1627 1818 1641
rect 1974 1641 1988 1647
rect 2040 1687 2054 1693
rect 2210 1693 2290 1707
rect 2210 1687 2224 1693
rect 2040 1647 2224 1687
rect 2040 1641 2054 1647
rect 1974 1627 2054 1641
rect 2210 1641 2224 1647
rect 2276 1687 2290 1693
rect 2446 1693 2526 1707
rect 2446 1687 2460 1693
rect 2276 1647 2460 1687
rect 2276 1641 2290 1647
rect 2210 1627 2290 1641
rect 2446 1641 2460 1647
rect 2512 1687 2526 1693
rect 2880 1693 2960 1707
rect 2880 1687 2894 1693
rect 2512 1647 2894 1687
rect 2512 1641 2526 1647
rect 2446 1627 2526 1641
rect 2880 1641 2894 1647
rect 2946 1687 2960 1693
rect 3116 1693 3196 1707
rect 3116 1687 3130 1693
rect 2946 1647 3130 1687
rect 2946 1641 2960 1647
rect 2880 1627 2960 1641
rect 3116 1641 3130 1647
rect 3182 1687 3196 1693
rect 3352 1693 3432 1707
rect 3352 1687 3366 1693
rect 3182 1647 3366 1687
rect 3182 1641 3196 1647
rect 3116 1627 3196 1641
rect 3352 1641 3366 1647
rect 3418 1687 3432 1693
rect 3588 1693 3668 1707
rect 3588 1687 3602 1693
rect 3418 1647 3602 1687
rect 3418 1641 3432 1647
rect 3352 1627 3432 1641
rect 3588 1641 3602 1647
rect 3654 1687 3668 1693
rect 3824 1693 3904 1707
rect 3824 1687 3838 1693
rect 3654 1647 3838 1687
rect 3654 1641 3668 1647
rect 3588 1627 3668 1641
rect 3824 1641 3838 1647
rect 3890 1687 3904 1693
rect 4194 1693 4274 1707
rect 4194 1687 4208 1693
rect 3890 1647 4208 1687
rect 3890 1641 3904 1647
rect 3824 1627 3904 1641
rect 4194 1641 4208 1647
rect 4260 1687 4274 1693
rect 4260 1647 5734 1687
rect 4260 1641 4274 1647
rect 4194 1627 4274 1641
rect -440 1473 5734 1487
rect -440 1421 20 1473
rect 260 1421 5208 1473
rect 5260 1421 5734 1473
rect -440 1407 5734 1421
rect 634 1073 714 1087
rect 634 1067 648 1073
rect 42 1027 648 1067
rect 634 1021 648 1027
rect 700 1067 714 1073
rect 700 1027 5734 1067
rect 700 1021 714 1027
rect 634 1007 714 1021
rect 264 -134 344 -120
rect 264 -140 278 -134
rect 244 -180 278 -140
rect 264 -186 278 -180
rect 330 -140 344 -134
rect 780 -134 860 -120
rect 780 -140 794 -134
rect 330 -180 794 -140
rect 330 -186 344 -180
rect 264 -200 344 -186
rect 780 -186 794 -180
rect 846 -140 860 -134
rect 1296 -134 1376 -120
rect 1296 -140 1310 -134
rect 846 -180 1310 -140
rect 846 -186 860 -180
rect 780 -200 860 -186
rect 1296 -186 1310 -180
rect 1362 -140 1376 -134
rect 5394 -134 5474 -120
rect 5394 -140 5408 -134
rect 1362 -180 5408 -140
rect 1362 -186 1376 -180
rect 1296 -200 1376 -186
rect 5394 -186 5408 -180
rect 5460 -140 5474 -134
rect 5460 -180 5734 -140
rect 5460 -186 5474 -180
rect 5394 -200 5474 -186
rect -440 -314 5734 -300
rect -440 -366 -266 -314
rect -214 -366 -14 -314
rect 38 -366 502 -314
rect 554 -366 1018 -314
rect 1070 -366 1562 -314
rect 1614 -366 5208 -314
rect 5260 -366 5734 -314
rect -440 -380 5734 -366
use sky130_fd_pr__pfet_01v8_YRATQB  XM1_1
timestamp 0
transform 1 0 674 0 1 436
box -710 -498 710 464
use sky130_fd_pr__pfet_01v8_QLJ9DL  XMC_1
timestamp 0
transform 1 0 619 0 1 2443
box -655 -498 655 464
use sky130_fd_pr__pfet_01v8_QLJ9DL  XMC_2
timestamp 0
transform 1 0 1997 0 1 2443
box -655 -498 655 464
use sky130_fd_pr__pfet_01v8_QLJ9DL  XMC_3
timestamp 0
transform 1 0 3375 0 1 2443
box -655 -498 655 464
use sky130_fd_pr__nfet_01v8_9CZFHV  XS2N_1
timestamp 0
transform 1 0 73 0 1 6092
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_KCE4QQ  XS2P_1
timestamp 0
transform 1 0 73 0 1 4230
box -109 -298 109 264
use sky130_fd_pr__nfet_01v8_2JZF5X  XS3N_1
timestamp 0
transform 1 0 359 0 1 6192
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_KCE4QQ  XS3P_1_1
timestamp 0
transform 1 0 359 0 1 4230
box -109 -298 109 264
use sky130_fd_pr__pfet_01v8_KCE4QQ  XS3P_1_2
timestamp 0
transform 1 0 645 0 1 4230
box -109 -298 109 264
use sky130_fd_pr__pfet_01v8_KCE4QQ  XS3P_1_3
timestamp 0
transform 1 0 931 0 1 4230
box -109 -298 109 264
use sky130_fd_pr__pfet_01v8_KCE4QQ  XS3P_1_4
timestamp 0
transform 1 0 1217 0 1 4230
box -109 -298 109 264
<< labels >>
flabel metal2 5654 3214 5734 3294 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 5654 5181 5734 5261 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 5654 1027 5734 1067 0 FreeSans 320 0 0 0 g
port 3 nsew
flabel metal2 5654 5781 5734 5821 0 FreeSans 320 0 0 0 d
port 4 nsew
flabel metal2 5654 1827 5734 1867 0 FreeSans 320 0 0 0 x
port 5 nsew
flabel metal2 5654 3034 5734 3074 0 FreeSans 320 0 0 0 c2
port 6 nsew
flabel metal2 5654 5601 5734 5641 0 FreeSans 320 0 0 0 in
port 7 nsew
flabel metal2 5654 5421 5734 5461 0 FreeSans 320 0 0 0 out
port 8 nsew
flabel metal2 5654 6579 5734 6619 0 FreeSans 320 0 0 0 b2
port 9 nsew
flabel metal2 5654 6759 5734 6799 0 FreeSans 320 0 0 0 b2n
port 10 nsew
<< properties >>
string hk_ports vdd 16.27 vss 26.104999999999997 g 5.235 d 29.004999999999995 x 9.235000000000001 c2 15.269999999999998 in 28.104999999999997 out 27.204999999999995 b2 32.995000000000005 b2n 33.895
string hk_ring -1.2 -2.7 7.94 6.235
string hk_xb 28.67
<< end >>
