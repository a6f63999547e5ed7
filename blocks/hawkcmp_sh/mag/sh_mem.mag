magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -941 8059 1659 8079
rect 4934 8059 7534 8079
rect -951 7899 8194 8059
rect -1227 7879 8194 7899
rect -1237 7509 8194 7879
rect -1260 7101 8194 7509
rect -1288 6541 8194 7101
rect -1320 6521 8194 6541
rect -1700 -1640 8194 6521
rect -1600 -1900 6654 -1640
<< nwell >>
rect -340 -640 5394 4821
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
rect -60 1464 5254 1507
rect -60 1430 -20 1464
rect 5214 1430 5254 1464
rect -60 1387 5254 1430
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
rect -20 1430 5214 1464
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
rect -40 1464 5234 1481
rect -40 1430 -20 1464
rect 5214 1430 5234 1464
rect -40 1413 5234 1430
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
rect -20 1430 5214 1464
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
rect 6194 6805 6274 6819
rect 6194 6753 6208 6805
rect 6260 6753 6274 6805
rect 33 6625 113 6639
rect 33 6573 47 6625
rect 99 6573 113 6625
rect 33 6559 113 6573
rect 43 6229 103 6559
rect 329 6429 389 6739
rect 5994 6625 6074 6639
rect 5994 6573 6008 6625
rect 6060 6573 6074 6625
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
rect 5394 5827 5474 5841
rect 5394 5775 5408 5827
rect 5460 5775 5474 5827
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
rect 5394 3860 5474 5775
rect 5394 3808 5408 3860
rect 5460 3808 5474 3860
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
rect 779 3080 859 3094
rect 779 3054 793 3080
rect 62 3028 793 3054
rect 845 3054 859 3080
rect 2557 3080 2637 3094
rect 2557 3054 2571 3080
rect 845 3028 1576 3054
rect 62 2884 1576 3028
rect 1840 3028 2571 3054
rect 2623 3054 2637 3080
rect 4335 3080 4415 3094
rect 4335 3054 4349 3080
rect 2623 3028 3354 3054
rect 1840 2884 3354 3028
rect 3618 3028 4349 3054
rect 4401 3054 4415 3080
rect 4401 3028 5132 3054
rect 3618 2884 5132 3028
rect 6 1887 52 2007
rect -28 1873 52 1887
rect -28 1821 -14 1873
rect 38 1821 52 1873
rect -28 1807 52 1821
rect 164 1707 210 2007
rect 322 1887 368 2007
rect 288 1873 368 1887
rect 288 1821 302 1873
rect 354 1821 368 1873
rect 288 1807 368 1821
rect 480 1707 526 2007
rect 638 1887 684 2007
rect 604 1873 684 1887
rect 604 1821 618 1873
rect 670 1821 684 1873
rect 604 1807 684 1821
rect 796 1707 842 2007
rect 954 1887 1000 2007
rect 920 1873 1000 1887
rect 920 1821 934 1873
rect 986 1821 1000 1873
rect 920 1807 1000 1821
rect 1112 1707 1158 2007
rect 1270 1887 1316 2007
rect 1236 1873 1316 1887
rect 1236 1821 1250 1873
rect 1302 1821 1316 1873
rect 1236 1807 1316 1821
rect 1428 1707 1474 2007
rect 1586 1887 1632 2007
rect 1784 1887 1830 2007
rect 1552 1873 1632 1887
rect 1552 1821 1566 1873
rect 1618 1821 1632 1873
rect 1552 1807 1632 1821
rect 1750 1873 1830 1887
rect 1750 1821 1764 1873
rect 1816 1821 1830 1873
rect 1750 1807 1830 1821
rect 1942 1707 1988 2007
rect 2100 1887 2146 2007
rect 2066 1873 2146 1887
rect 2066 1821 2080 1873
rect 2132 1821 2146 1873
rect 2066 1807 2146 1821
rect 2258 1707 2304 2007
rect 2416 1887 2462 2007
rect 2382 1873 2462 1887
rect 2382 1821 2396 1873
rect 2448 1821 2462 1873
rect 2382 1807 2462 1821
rect 2574 1707 2620 2007
rect 2732 1887 2778 2007
rect 2698 1873 2778 1887
rect 2698 1821 2712 1873
rect 2764 1821 2778 1873
rect 2698 1807 2778 1821
rect 2890 1707 2936 2007
rect 3048 1887 3094 2007
rect 3014 1873 3094 1887
rect 3014 1821 3028 1873
rect 3080 1821 3094 1873
rect 3014 1807 3094 1821
rect 3206 1707 3252 2007
rect 3364 1887 3410 2007
rect 3562 1887 3608 2007
rect 3330 1873 3410 1887
rect 3330 1821 3344 1873
rect 3396 1821 3410 1873
rect 3330 1807 3410 1821
rect 3528 1873 3608 1887
rect 3528 1821 3542 1873
rect 3594 1821 3608 1873
rect 3528 1807 3608 1821
rect 3720 1707 3766 2007
rect 3878 1887 3924 2007
rect 3844 1873 3924 1887
rect 3844 1821 3858 1873
rect 3910 1821 3924 1873
rect 3844 1807 3924 1821
rect 4036 1707 4082 2007
rect 4194 1887 4240 2007
rect 4160 1873 4240 1887
rect 4160 1821 4174 1873
rect 4226 1821 4240 1873
rect 4160 1807 4240 1821
rect 4352 1707 4398 2007
rect 4510 1887 4556 2007
rect 4476 1873 4556 1887
rect 4476 1821 4490 1873
rect 4542 1821 4556 1873
rect 4476 1807 4556 1821
rect 4668 1707 4714 2007
rect 4826 1887 4872 2007
rect 4792 1873 4872 1887
rect 4792 1821 4806 1873
rect 4858 1821 4872 1873
rect 4792 1807 4872 1821
rect 4984 1707 5030 2007
rect 5142 1887 5188 2007
rect 5108 1873 5188 1887
rect 5108 1821 5122 1873
rect 5174 1821 5188 1873
rect 5108 1807 5188 1821
rect 164 1693 244 1707
rect 164 1641 178 1693
rect 230 1641 244 1693
rect 164 1627 244 1641
rect 480 1693 560 1707
rect 480 1641 494 1693
rect 546 1641 560 1693
rect 480 1627 560 1641
rect 796 1693 876 1707
rect 796 1641 810 1693
rect 862 1641 876 1693
rect 796 1627 876 1641
rect 1112 1693 1192 1707
rect 1112 1641 1126 1693
rect 1178 1641 1192 1693
rect 1112 1627 1192 1641
rect 1428 1693 1508 1707
rect 1428 1641 1442 1693
rect 1494 1641 1508 1693
rect 1428 1627 1508 1641
rect 1942 1693 2022 1707
rect 1942 1641 1956 1693
rect 2008 1641 2022 1693
rect 1942 1627 2022 1641
rect 2258 1693 2338 1707
rect 2258 1641 2272 1693
rect 2324 1641 2338 1693
rect 2258 1627 2338 1641
rect 2574 1693 2654 1707
rect 2574 1641 2588 1693
rect 2640 1641 2654 1693
rect 2574 1627 2654 1641
rect 2890 1693 2970 1707
rect 2890 1641 2904 1693
rect 2956 1641 2970 1693
rect 2890 1627 2970 1641
rect 3206 1693 3286 1707
rect 3206 1641 3220 1693
rect 3272 1641 3286 1693
rect 3206 1627 3286 1641
rect 3720 1693 3800 1707
rect 3720 1641 3734 1693
rect 3786 1641 3800 1693
rect 3720 1627 3800 1641
rect 4036 1693 4116 1707
rect 4036 1641 4050 1693
rect 4102 1641 4116 1693
rect 4036 1627 4116 1641
rect 4352 1693 4432 1707
rect 4352 1641 4366 1693
rect 4418 1641 4432 1693
rect 4352 1627 4432 1641
rect 4668 1693 4748 1707
rect 4668 1641 4682 1693
rect 4734 1641 4748 1693
rect 4668 1627 4748 1641
rect 4984 1693 5064 1707
rect 4984 1641 4998 1693
rect 5050 1641 5064 1693
rect 4984 1627 5064 1641
rect 5394 1693 5474 3808
rect 5594 5647 5674 5661
rect 5594 5595 5608 5647
rect 5660 5595 5674 5647
rect 5594 3680 5674 5595
rect 5594 3628 5608 3680
rect 5660 3628 5674 3680
rect 5594 3614 5674 3628
rect 5794 5467 5874 5481
rect 5794 5415 5808 5467
rect 5860 5415 5874 5467
rect 5794 3500 5874 5415
rect 5994 4847 6074 6573
rect 5994 4795 6008 4847
rect 6060 4795 6074 4847
rect 5994 4781 6074 4795
rect 6194 4667 6274 6753
rect 6194 4615 6208 4667
rect 6260 4615 6274 4667
rect 6194 4601 6274 4615
rect 5794 3448 5808 3500
rect 5860 3448 5874 3500
rect 5794 3434 5874 3448
rect 5394 1641 5408 1693
rect 5460 1641 5474 1693
rect 5394 1627 5474 1641
rect 6394 3280 6474 3294
rect 6394 3228 6408 3280
rect 6460 3228 6474 3280
rect -40 1473 5234 1487
rect -40 1464 20 1473
rect 260 1464 5234 1473
rect -40 1430 -20 1464
rect 5214 1430 5234 1464
rect -40 1421 20 1430
rect 260 1421 5234 1430
rect -40 1407 5234 1421
rect 6394 1473 6474 3228
rect 6394 1421 6408 1473
rect 6460 1421 6474 1473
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
rect 6394 -314 6474 1421
rect 6594 1873 6674 1887
rect 6594 1821 6608 1873
rect 6660 1821 6674 1873
rect 6594 -134 6674 1821
rect 6594 -186 6608 -134
rect 6660 -186 6674 -134
rect 6594 -200 6674 -186
rect 6394 -366 6408 -314
rect 6460 -366 6474 -314
rect 6394 -380 6474 -366
rect -280 -557 -260 -523
rect 1608 -557 1628 -523
rect -280 -560 -257 -557
rect -223 -560 1571 -557
rect 1605 -560 1628 -557
rect -280 -580 1628 -560
<< via1 >>
rect 333 6753 385 6805
rect 6208 6753 6260 6805
rect 47 6573 99 6625
rect 6008 6573 6060 6625
rect -14 5775 38 5827
rect 272 5775 324 5827
rect 108 5595 160 5647
rect 5408 5775 5460 5827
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
rect 5408 3808 5460 3860
rect 394 3448 446 3500
rect 680 3448 732 3500
rect 966 3448 1018 3500
rect 1252 3448 1304 3500
rect 20 3271 260 3280
rect 20 3237 260 3271
rect 20 3228 260 3237
rect 793 3028 845 3080
rect 2571 3028 2623 3080
rect 4349 3028 4401 3080
rect -14 1821 38 1873
rect 302 1821 354 1873
rect 618 1821 670 1873
rect 934 1821 986 1873
rect 1250 1821 1302 1873
rect 1566 1821 1618 1873
rect 1764 1821 1816 1873
rect 2080 1821 2132 1873
rect 2396 1821 2448 1873
rect 2712 1821 2764 1873
rect 3028 1821 3080 1873
rect 3344 1821 3396 1873
rect 3542 1821 3594 1873
rect 3858 1821 3910 1873
rect 4174 1821 4226 1873
rect 4490 1821 4542 1873
rect 4806 1821 4858 1873
rect 5122 1821 5174 1873
rect 178 1641 230 1693
rect 494 1641 546 1693
rect 810 1641 862 1693
rect 1126 1641 1178 1693
rect 1442 1641 1494 1693
rect 1956 1641 2008 1693
rect 2272 1641 2324 1693
rect 2588 1641 2640 1693
rect 2904 1641 2956 1693
rect 3220 1641 3272 1693
rect 3734 1641 3786 1693
rect 4050 1641 4102 1693
rect 4366 1641 4418 1693
rect 4682 1641 4734 1693
rect 4998 1641 5050 1693
rect 5608 5595 5660 5647
rect 5608 3628 5660 3680
rect 5808 5415 5860 5467
rect 6008 4795 6060 4847
rect 6208 4615 6260 4667
rect 5808 3448 5860 3500
rect 5408 1641 5460 1693
rect 6408 3228 6460 3280
rect 20 1464 260 1473
rect 20 1430 260 1464
rect 20 1421 260 1430
rect 6408 1421 6460 1473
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
rect 6608 1821 6660 1873
rect 6608 -186 6660 -134
rect 6408 -366 6460 -314
<< metal2 >>
rect 319 6805 399 6819
rect 319 6799 333 6805
rect 309 6759 333 6799
rect 319 6753 333 6759
rect 385 6799 399 6805
rect 6194 6805 6274 6819
rect 6194 6799 6208 6805
rect 385 6759 6208 6799
rect 385 6753 399 6759
rect 319 6739 399 6753
rect 6194 6753 6208 6759
rect 6260 6799 6274 6805
rect 6260 6759 6934 6799
rect 6260 6753 6274 6759
rect 6194 6739 6274 6753
rect 33 6625 113 6639
rect 33 6619 47 6625
rect 23 6579 47 6619
rect 33 6573 47 6579
rect 99 6619 113 6625
rect 5994 6625 6074 6639
rect 5994 6619 6008 6625
rect 99 6579 6008 6619
rect 99 6573 113 6579
rect 33 6559 113 6573
rect 5994 6573 6008 6579
rect 6060 6619 6074 6625
rect 6060 6579 6934 6619
rect 6060 6573 6074 6579
rect 5994 6559 6074 6573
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
rect 5394 5827 5474 5841
rect 5394 5821 5408 5827
rect 324 5781 5408 5821
rect 324 5775 338 5781
rect 258 5761 338 5775
rect 5394 5775 5408 5781
rect 5460 5821 5474 5827
rect 5460 5781 6934 5821
rect 5460 5775 5474 5781
rect 5394 5761 5474 5775
rect 94 5647 174 5661
rect 94 5641 108 5647
rect 74 5601 108 5641
rect 94 5595 108 5601
rect 160 5641 174 5647
rect 5594 5647 5674 5661
rect 5594 5641 5608 5647
rect 160 5601 5608 5641
rect 160 5595 174 5601
rect 94 5581 174 5595
rect 5594 5595 5608 5601
rect 5660 5641 5674 5647
rect 5660 5601 6934 5641
rect 5660 5595 5674 5601
rect 5594 5581 5674 5595
rect 380 5467 460 5481
rect 380 5461 394 5467
rect 360 5421 394 5461
rect 380 5415 394 5421
rect 446 5461 460 5467
rect 5794 5467 5874 5481
rect 5794 5461 5808 5467
rect 446 5421 5808 5461
rect 446 5415 460 5421
rect 380 5401 460 5415
rect 5794 5415 5808 5421
rect 5860 5461 5874 5467
rect 5860 5421 6934 5461
rect 5860 5415 5874 5421
rect 5794 5401 5874 5415
rect -440 5247 6934 5261
rect -440 5195 20 5247
rect 260 5195 6934 5247
rect -440 5181 6934 5195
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
rect 5994 4847 6074 4861
rect 5994 4841 6008 4847
rect 1243 4801 6008 4841
rect 1243 4795 1257 4801
rect 1177 4781 1257 4795
rect 5994 4795 6008 4801
rect 6060 4841 6074 4847
rect 6060 4801 6934 4841
rect 6060 4795 6074 4801
rect 5994 4781 6074 4795
rect 33 4667 113 4681
rect 33 4661 47 4667
rect 23 4621 47 4661
rect 33 4615 47 4621
rect 99 4661 113 4667
rect 6194 4667 6274 4681
rect 6194 4661 6208 4667
rect 99 4621 6208 4661
rect 99 4615 113 4621
rect 33 4601 113 4615
rect 6194 4615 6208 4621
rect 6260 4661 6274 4667
rect 6260 4621 6934 4661
rect 6260 4615 6274 4621
rect 6194 4601 6274 4615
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
rect 5394 3860 5474 3874
rect 5394 3854 5408 3860
rect 1182 3814 5408 3854
rect 1182 3808 1196 3814
rect 1116 3794 1196 3808
rect 5394 3808 5408 3814
rect 5460 3854 5474 3860
rect 5460 3814 6934 3854
rect 5460 3808 5474 3814
rect 5394 3794 5474 3808
rect 94 3680 174 3694
rect 94 3674 108 3680
rect 74 3634 108 3674
rect 94 3628 108 3634
rect 160 3674 174 3680
rect 5594 3680 5674 3694
rect 5594 3674 5608 3680
rect 160 3634 5608 3674
rect 160 3628 174 3634
rect 94 3614 174 3628
rect 5594 3628 5608 3634
rect 5660 3674 5674 3680
rect 5660 3634 6934 3674
rect 5660 3628 5674 3634
rect 5594 3614 5674 3628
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
rect 5794 3500 5874 3514
rect 5794 3494 5808 3500
rect 1304 3454 5808 3494
rect 1304 3448 1318 3454
rect 1238 3434 1318 3448
rect 5794 3448 5808 3454
rect 5860 3494 5874 3500
rect 5860 3454 6934 3494
rect 5860 3448 5874 3454
rect 5794 3434 5874 3448
rect -440 3280 6934 3294
rect -440 3228 20 3280
rect 260 3228 6408 3280
rect 6460 3228 6934 3280
rect -440 3214 6934 3228
rect 779 3080 859 3094
rect 779 3074 793 3080
rect 42 3034 793 3074
rect 779 3028 793 3034
rect 845 3074 859 3080
rect 2557 3080 2637 3094
rect 2557 3074 2571 3080
rect 845 3034 2571 3074
rect 845 3028 859 3034
rect 779 3014 859 3028
rect 2557 3028 2571 3034
rect 2623 3074 2637 3080
rect 4335 3080 4415 3094
rect 4335 3074 4349 3080
rect 2623 3034 4349 3074
rect 2623 3028 2637 3034
rect 2557 3014 2637 3028
rect 4335 3028 4349 3034
rect 4401 3074 4415 3080
rect 4401 3034 6934 3074
rect 4401 3028 4415 3034
rect 4335 3014 4415 3028
rect -28 1873 52 1887
rect -28 1821 -14 1873
rect 38 1867 52 1873
rect 288 1873 368 1887
rect 288 1867 302 1873
rect 38 1827 302 1867
rect 38 1821 52 1827
rect -28 1807 52 1821
rect 288 1821 302 1827
rect 354 1867 368 1873
rect 604 1873 684 1887
rect 604 1867 618 1873
rect 354 1827 618 1867
rect 354 1821 368 1827
rect 288 1807 368 1821
rect 604 1821 618 1827
rect 670 1867 684 1873
rect 920 1873 1000 1887
rect 920 1867 934 1873
rect 670 1827 934 1867
rect 670 1821 684 1827
rect 604 1807 684 1821
rect 920 1821 934 1827
rect 986 1867 1000 1873
rect 1236 1873 1316 1887
rect 1236 1867 1250 1873
rect 986 1827 1250 1867
rect 986 1821 1000 1827
rect 920 1807 1000 1821
rect 1236 1821 1250 1827
rect 1302 1867 1316 1873
rect 1552 1873 1632 1887
rect 1552 1867 1566 1873
rect 1302 1827 1566 1867
rect 1302 1821 1316 1827
rect 1236 1807 1316 1821
rect 1552 1821 1566 1827
rect 1618 1867 1632 1873
rect 1750 1873 1830 1887
rect 1750 1867 1764 1873
rect 1618 1827 1764 1867
rect 1618 1821 1632 1827
rect 1552 1807 1632 1821
rect 1750 1821 1764 1827
rect 1816 1867 1830 1873
rect 2066 1873 2146 1887
rect 2066 1867 2080 1873
rect 1816 1827 2080 1867
rect 1816 1821 1830 1827
rect 1750 1807 1830 1821
rect 2066 1821 2080 1827
rect 2132 1867 2146 1873
rect 2382 1873 2462 1887
rect 2382 1867 2396 1873
rect 2132 1827 2396 1867
rect 2132 1821 2146 1827
rect 2066 1807 2146 1821
rect 2382 1821 2396 1827
rect 2448 1867 2462 1873
rect 2698 1873 2778 1887
rect 2698 1867 2712 1873
rect 2448 1827 2712 1867
rect 2448 1821 2462 1827
rect 2382 1807 2462 1821
rect 2698 1821 2712 1827
rect 2764 1867 2778 1873
rect 3014 1873 3094 1887
rect 3014 1867 3028 1873
rect 2764 1827 3028 1867
rect 2764 1821 2778 1827
rect 2698 1807 2778 1821
rect 3014 1821 3028 1827
rect 3080 1867 3094 1873
rect 3330 1873 3410 1887
rect 3330 1867 3344 1873
rect 3080 1827 3344 1867
rect 3080 1821 3094 1827
rect 3014 1807 3094 1821
rect 3330 1821 3344 1827
rect 3396 1867 3410 1873
rect 3528 1873 3608 1887
rect 3528 1867 3542 1873
rect 3396 1827 3542 1867
rect 3396 1821 3410 1827
rect 3330 1807 3410 1821
rect 3528 1821 3542 1827
rect 3594 1867 3608 1873
rect 3844 1873 3924 1887
rect 3844 1867 3858 1873
rect 3594 1827 3858 1867
rect 3594 1821 3608 1827
rect 3528 1807 3608 1821
rect 3844 1821 3858 1827
rect 3910 1867 3924 1873
rect 4160 1873 4240 1887
rect 4160 1867 4174 1873
rect 3910 1827 4174 1867
rect 3910 1821 3924 1827
rect 3844 1807 3924 1821
rect 4160 1821 4174 1827
rect 4226 1867 4240 1873
rect 4476 1873 4556 1887
rect 4476 1867 4490 1873
rect 4226 1827 4490 1867
rect 4226 1821 4240 1827
rect 4160 1807 4240 1821
rect 4476 1821 4490 1827
rect 4542 1867 4556 1873
rect 4792 1873 4872 1887
rect 4792 1867 4806 1873
rect 4542 1827 4806 1867
rect 4542 1821 4556 1827
rect 4476 1807 4556 1821
rect 4792 1821 4806 1827
rect 4858 1867 4872 1873
rect 5108 1873 5188 1887
rect 5108 1867 5122 1873
rect 4858 1827 5122 1867
rect 4858 1821 4872 1827
rect 4792 1807 4872 1821
rect 5108 1821 5122 1827
rect 5174 1867 5188 1873
rect 6594 1873 6674 1887
rect 6594 1867 6608 1873
rect 5174 1827 6608 1867
rect 5174 1821 5188 1827
rect 5108 1807 5188 1821
rect 6594 1821 6608 1827
rect 6660 1867 6674 1873
rect 6660 1827 6934 1867
rect 6660 1821 6674 1827
rect 6594 1807 6674 1821
rect 164 1693 244 1707
rect 164 1687 178 1693
rect 144 1647 178 1687
rect 164 1641 178 1647
rect 230 1687 244 1693
rect 480 1693 560 1707
rect 480 1687 494 1693
rect 230 1647 494 1687
rect 230 1641 244 1647
rect 164 1627 244 1641
rect 480 1641 494 1647
rect 546 1687 560 1693
rect 796 1693 876 1707
rect 796 1687 810 1693
rect 546 1647 810 1687
rect 546 1641 560 1647
rect 480 1627 560 1641
rect 796 1641 810 1647
rect 862 1687 876 1693
rect 1112 1693 1192 1707
rect 1112 1687 1126 1693
rect 862 1647 1126 1687
rect 862 1641 876 1647
rect 796 1627 876 1641
rect 1112 1641 1126 1647
rect 1178 1687 1192 1693
rect 1428 1693 1508 1707
rect 1428 1687 1442 1693
rect 1178 1647 1442 1687
rect 1178 1641 1192 1647
rect 1112 1627 1192 1641
rect 1428 1641 1442 1647
rect 1494 1687 1508 1693
rect 1942 1693 2022 1707
rect 1942 1687 1956 1693
rect 1494 1647 1956 1687
rect 1494 1641 1508 1647
rect 1428 1627 1508 1641
rect 1942 1641 1956 1647
rect 2008 1687 2022 1693
rect 2258 1693 2338 1707
rect 2258 1687 2272 1693
rect 2008 1647 2272 1687
rect 2008 1641 2022 1647
rect 1942 1627 2022 1641
rect 2258 1641 2272 1647
rect 2324 1687 2338 1693
rect 2574 1693 2654 1707
rect 2574 1687 2588 1693
rect 2324 1647 2588 1687
rect 2324 1641 2338 1647
rect 2258 1627 2338 1641
rect 2574 1641 2588 1647
rect 2640 1687 2654 1693
rect 2890 1693 2970 1707
rect 2890 1687 2904 1693
rect 2640 1647 2904 1687
rect 2640 1641 2654 1647
rect 2574 1627 2654 1641
rect 2890 1641 2904 1647
rect 2956 1687 2970 1693
rect 3206 1693 3286 1707
rect 3206 1687 3220 1693
rect 2956 1647 3220 1687
rect 2956 1641 2970 1647
rect 2890 1627 2970 1641
rect 3206 1641 3220 1647
rect 3272 1687 3286 1693
rect 3720 1693 3800 1707
rect 3720 1687 3734 1693
rect 3272 1647 3734 1687
rect 3272 1641 3286 1647
rect 3206 1627 3286 1641
rect 3720 1641 3734 1647
rect 3786 1687 3800 1693
rect 4036 1693 4116 1707
rect 4036 1687 4050 1693
rect 3786 1647 4050 1687
rect 3786 1641 3800 1647
rect 3720 1627 3800 1641
rect 4036 1641 4050 1647
rect 4102 1687 4116 1693
rect 4352 1693 4432 1707
rect 4352 1687 4366 1693
rect 4102 1647 4366 1687
rect 4102 1641 4116 1647
rect 4036 1627 4116 1641
rect 4352 1641 4366 1647
rect 4418 1687 4432 1693
rect 4668 1693 4748 1707
rect 4668 1687 4682 1693
rect 4418 1647 4682 1687
rect 4418 1641 4432 1647
rect 4352 1627 4432 1641
rect 4668 1641 4682 1647
rect 4734 1687 4748 1693
rect 4984 1693 5064 1707
rect 4984 1687 4998 1693
rect 4734 1647 4998 1687
rect 4734 1641 4748 1647
rect 4668 1627 4748 1641
rect 4984 1641 4998 1647
rect 5050 1687 5064 1693
rect 5394 1693 5474 1707
rect 5394 1687 5408 1693
rect 5050 1647 5408 1687
rect 5050 1641 5064 1647
rect 4984 1627 5064 1641
rect 5394 1641 5408 1647
rect 5460 1687 5474 1693
rect 5460 1647 6934 1687
rect 5460 1641 5474 1647
rect 5394 1627 5474 1641
rect -440 1473 6934 1487
rect -440 1421 20 1473
rect 260 1421 6408 1473
rect 6460 1421 6934 1473
rect -440 1407 6934 1421
rect 634 1073 714 1087
rect 634 1067 648 1073
rect 42 1027 648 1067
rect 634 1021 648 1027
rect 700 1067 714 1073
rect 700 1027 6934 1067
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
rect 6594 -134 6674 -120
rect 6594 -140 6608 -134
rect 1362 -180 6608 -140
rect 1362 -186 1376 -180
rect 1296 -200 1376 -186
rect 6594 -186 6608 -180
rect 6660 -140 6674 -134
rect 6660 -180 6934 -140
rect 6660 -186 6674 -180
rect 6594 -200 6674 -186
rect -440 -314 6934 -300
rect -440 -366 -266 -314
rect -214 -366 -14 -314
rect 38 -366 502 -314
rect 554 -366 1018 -314
rect 1070 -366 1562 -314
rect 1614 -366 6408 -314
rect 6460 -366 6934 -314
rect -440 -380 6934 -366
use sky130_fd_pr__pfet_01v8_YRATQB  XM1_1
timestamp 0
transform 1 0 674 0 1 436
box -710 -498 710 464
use sky130_fd_pr__pfet_01v8_QLJR7S  XMC_1
timestamp 0
transform 1 0 819 0 1 2443
box -855 -498 855 464
use sky130_fd_pr__pfet_01v8_QLJR7S  XMC_2
timestamp 0
transform 1 0 2597 0 1 2443
box -855 -498 855 464
use sky130_fd_pr__pfet_01v8_QLJR7S  XMC_3
timestamp 0
transform 1 0 4375 0 1 2443
box -855 -498 855 464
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
flabel metal2 6854 3214 6934 3294 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 6854 5181 6934 5261 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 6854 1027 6934 1067 0 FreeSans 320 0 0 0 g
port 3 nsew
flabel metal2 6854 5781 6934 5821 0 FreeSans 320 0 0 0 d
port 4 nsew
flabel metal2 6854 1827 6934 1867 0 FreeSans 320 0 0 0 x
port 5 nsew
flabel metal2 6854 3034 6934 3074 0 FreeSans 320 0 0 0 c2
port 6 nsew
flabel metal2 6854 5601 6934 5641 0 FreeSans 320 0 0 0 in
port 7 nsew
flabel metal2 6854 5421 6934 5461 0 FreeSans 320 0 0 0 out
port 8 nsew
flabel metal2 6854 6579 6934 6619 0 FreeSans 320 0 0 0 b2
port 9 nsew
flabel metal2 6854 6759 6934 6799 0 FreeSans 320 0 0 0 b2n
port 10 nsew
<< properties >>
string hk_ports vdd 16.27 vss 26.104999999999997 g 5.235 d 29.004999999999995 x 9.235000000000001 c2 15.269999999999998 in 28.104999999999997 out 27.204999999999995 b2 32.995000000000005 b2n 33.895
string hk_ring -1.2 -2.7 7.94 6.235
string hk_xb 34.67
<< end >>
