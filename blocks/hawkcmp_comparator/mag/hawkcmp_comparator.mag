magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -5372 14490 1260 17308
rect -5372 14021 1560 14490
rect 2220 14021 11088 16268
rect -5372 11612 11088 14021
rect -10152 6225 11088 11612
rect -10152 -1240 7494 6225
rect -10152 -1260 1860 -1240
rect 2220 -1260 7494 -1240
<< metal2 >>
rect 180 13210 300 13230
rect -60 13202 300 13210
rect -60 13138 208 13202
rect 272 13138 300 13202
rect -60 13130 300 13138
rect 180 13110 300 13130
rect 180 12761 300 12781
rect 180 12753 3540 12761
rect 180 12689 208 12753
rect 272 12689 3540 12753
rect 180 12681 3540 12689
rect 180 12661 300 12681
rect 1680 12053 1800 12081
rect 1680 11989 1708 12053
rect 1772 12041 1800 12053
rect 1772 12001 3540 12041
rect 1772 11989 1800 12001
rect 1680 11961 1800 11989
rect 1080 11753 1200 11781
rect 1080 11689 1108 11753
rect 1172 11741 1200 11753
rect 1172 11701 3540 11741
rect 1172 11689 1200 11701
rect 1080 11661 1200 11689
rect 1980 11604 2100 11632
rect 1980 11592 2008 11604
rect -60 11552 2008 11592
rect 1980 11540 2008 11552
rect 2072 11540 2100 11604
rect 1980 11512 2100 11540
rect 2280 11424 2400 11452
rect 2280 11412 2308 11424
rect -60 11372 2308 11412
rect 2280 11360 2308 11372
rect 2372 11360 2400 11424
rect 2280 11332 2400 11360
rect 480 11212 600 11232
rect -60 11204 600 11212
rect -60 11140 508 11204
rect 572 11140 600 11204
rect -60 11132 600 11140
rect 480 11112 600 11132
rect 2580 10855 2700 10883
rect 2580 10791 2608 10855
rect 2672 10843 2700 10855
rect 2672 10803 3540 10843
rect 2672 10791 2700 10803
rect 2580 10763 2700 10791
rect 2880 10555 3000 10583
rect 2880 10491 2908 10555
rect 2972 10543 3000 10555
rect 2972 10503 3540 10543
rect 2972 10491 3000 10503
rect 2880 10463 3000 10491
rect 1980 9715 2100 9743
rect 1980 9651 2008 9715
rect 2072 9703 2100 9715
rect 2072 9663 3540 9703
rect 2072 9651 2100 9663
rect 1980 9623 2100 9651
rect 1380 7926 1500 7954
rect 1380 7914 1408 7926
rect -60 7874 1408 7914
rect 1380 7862 1408 7874
rect 1472 7862 1500 7926
rect 1380 7834 1500 7862
rect 480 7585 600 7605
rect 480 7577 3540 7585
rect 480 7513 508 7577
rect 572 7513 3540 7577
rect 480 7505 3540 7513
rect 480 7485 600 7505
rect 180 7394 300 7414
rect -60 7386 300 7394
rect -60 7322 208 7386
rect 272 7322 300 7386
rect -60 7314 300 7322
rect 180 7294 300 7314
rect 2580 6477 2700 6505
rect 2580 6413 2608 6477
rect 2672 6465 2700 6477
rect 2672 6425 3540 6465
rect 2672 6413 2700 6425
rect 2580 6385 2700 6413
rect 2880 6177 3000 6205
rect 2880 6113 2908 6177
rect 2972 6165 3000 6177
rect 2972 6125 3540 6165
rect 2972 6113 3000 6125
rect 2880 6085 3000 6113
rect 1680 5868 1800 5896
rect 1680 5856 1708 5868
rect -60 5816 1708 5856
rect 1680 5804 1708 5816
rect 1772 5804 1800 5868
rect 1680 5776 1800 5804
rect 2280 5877 2400 5905
rect 2280 5813 2308 5877
rect 2372 5865 2400 5877
rect 2372 5825 3540 5865
rect 2372 5813 2400 5825
rect 2280 5785 2400 5813
rect 480 5696 600 5716
rect -60 5688 600 5696
rect -60 5624 508 5688
rect 572 5624 600 5688
rect -60 5616 600 5624
rect 480 5596 600 5616
rect 180 3138 300 3158
rect 180 3130 3540 3138
rect 180 3066 208 3130
rect 272 3066 3540 3130
rect 180 3058 3540 3066
rect 180 3038 300 3058
rect 780 2550 900 2578
rect 780 2538 808 2550
rect -60 2498 808 2538
rect 780 2486 808 2498
rect 872 2486 900 2550
rect 780 2458 900 2486
rect 180 2018 300 2038
rect -60 2010 300 2018
rect -60 1946 208 2010
rect 272 1946 300 2010
rect -60 1938 300 1946
rect 180 1918 300 1938
rect 3180 1332 3300 1360
rect 3180 1268 3208 1332
rect 3272 1320 3300 1332
rect 3272 1280 3540 1320
rect 3272 1268 3300 1280
rect 3180 1240 3300 1268
rect 1080 492 1200 520
rect 1080 480 1108 492
rect -60 440 1108 480
rect 1080 428 1108 440
rect 1172 428 1200 492
rect 1080 400 1200 428
rect 480 320 600 340
rect -60 312 600 320
rect -60 248 508 312
rect 572 248 600 312
rect -60 240 600 248
rect 480 220 600 240
rect 480 100 600 120
rect 480 92 3540 100
rect 480 28 508 92
rect 572 28 3540 92
rect 480 20 3540 28
rect 480 0 600 20
<< via2 >>
rect 208 13138 272 13202
rect 208 12689 272 12753
rect 1708 11989 1772 12053
rect 1108 11689 1172 11753
rect 2008 11540 2072 11604
rect 2308 11360 2372 11424
rect 508 11140 572 11204
rect 2608 10791 2672 10855
rect 2908 10491 2972 10555
rect 2008 9651 2072 9715
rect 1408 7862 1472 7926
rect 508 7513 572 7577
rect 208 7322 272 7386
rect 2608 6413 2672 6477
rect 2908 6113 2972 6177
rect 1708 5804 1772 5868
rect 2308 5813 2372 5877
rect 508 5624 572 5688
rect 208 3066 272 3130
rect 808 2486 872 2550
rect 208 1946 272 2010
rect 3208 1268 3272 1332
rect 1108 428 1172 492
rect 508 248 572 312
rect 508 28 572 92
<< metal3 >>
rect 180 13202 300 13230
rect 180 13138 208 13202
rect 272 13138 300 13202
rect 180 12753 300 13138
rect 180 12689 208 12753
rect 272 12689 300 12753
rect 180 7386 300 12689
rect 1680 12053 1800 12081
rect 1680 11989 1708 12053
rect 1772 11989 1800 12053
rect 1680 11961 1800 11989
rect 1080 11753 1200 11781
rect 1080 11689 1108 11753
rect 1172 11689 1200 11753
rect 1080 11661 1200 11689
rect 180 7322 208 7386
rect 272 7322 300 7386
rect 180 3130 300 7322
rect 180 3066 208 3130
rect 272 3066 300 3130
rect 180 2010 300 3066
rect 180 1946 208 2010
rect 272 1946 300 2010
rect 180 1918 300 1946
rect 480 11204 600 11232
rect 480 11140 508 11204
rect 572 11140 600 11204
rect 480 7577 600 11140
rect 480 7513 508 7577
rect 572 7513 600 7577
rect 480 5688 600 7513
rect 480 5624 508 5688
rect 572 5624 600 5688
rect 480 312 600 5624
rect 810 2578 870 2978
rect 780 2550 900 2578
rect 780 2486 808 2550
rect 872 2486 900 2550
rect 780 2458 900 2486
rect 1110 520 1170 11661
rect 1410 7954 1470 8354
rect 1380 7926 1500 7954
rect 1380 7862 1408 7926
rect 1472 7862 1500 7926
rect 1380 7834 1500 7862
rect 1710 5896 1770 11961
rect 1980 11604 2100 11632
rect 1980 11540 2008 11604
rect 2072 11540 2100 11604
rect 1980 11512 2100 11540
rect 2010 9743 2070 11512
rect 2280 11424 2400 11452
rect 2280 11360 2308 11424
rect 2372 11360 2400 11424
rect 2280 11332 2400 11360
rect 1980 9715 2100 9743
rect 1980 9651 2008 9715
rect 2072 9651 2100 9715
rect 1980 9623 2100 9651
rect 2310 5905 2370 11332
rect 2580 10855 2700 10883
rect 2580 10791 2608 10855
rect 2672 10791 2700 10855
rect 2580 10763 2700 10791
rect 2610 6505 2670 10763
rect 2880 10555 3000 10583
rect 2880 10491 2908 10555
rect 2972 10491 3000 10555
rect 2880 10463 3000 10491
rect 2580 6477 2700 6505
rect 2580 6413 2608 6477
rect 2672 6413 2700 6477
rect 2580 6385 2700 6413
rect 2910 6205 2970 10463
rect 2880 6177 3000 6205
rect 2880 6113 2908 6177
rect 2972 6113 3000 6177
rect 2880 6085 3000 6113
rect 1680 5868 1800 5896
rect 1680 5804 1708 5868
rect 1772 5804 1800 5868
rect 1680 5776 1800 5804
rect 2280 5877 2400 5905
rect 2280 5813 2308 5877
rect 2372 5813 2400 5877
rect 2280 5785 2400 5813
rect 3210 1360 3270 1760
rect 3180 1332 3300 1360
rect 3180 1268 3208 1332
rect 3272 1268 3300 1332
rect 3180 1240 3300 1268
rect 1080 492 1200 520
rect 1080 428 1108 492
rect 1172 428 1200 492
rect 1080 400 1200 428
rect 480 248 508 312
rect 572 248 600 312
rect 480 92 600 248
rect 480 28 508 92
rect 572 28 600 92
rect 480 0 600 28
use bias  xb
timestamp 0
transform 1 0 -2112 0 1 11132
box -2000 -380 2112 4916
use diff_stage  xd
timestamp 0
transform -1 0 9728 0 1 8045
box -100 -560 6248 6963
use gain_stage  xg
timestamp 0
transform -1 0 6034 0 1 1460
box -200 -1460 2554 5025
use wilson_in  xw1
timestamp 0
transform 1 0 -8532 0 1 800
box -360 -800 8532 4176
use wilson_in  xw2
timestamp 0
transform 1 0 -8532 0 1 6176
box -360 -800 8532 4176
<< labels >>
flabel metal3 180 13110 300 13230 0 FreeSans 480 0 0 0 vdd
port 1 nsew power bidirectional
flabel metal3 480 11112 600 11232 0 FreeSans 480 0 0 0 vss
port 2 nsew ground bidirectional
flabel metal3 810 2858 870 2978 0 FreeSans 480 0 0 0 i1
port 3 nsew signal input
flabel metal3 1410 8234 1470 8354 0 FreeSans 480 0 0 0 i2
port 4 nsew signal input
flabel metal3 3210 1640 3270 1760 0 FreeSans 480 0 0 0 out
port 5 nsew signal output
<< end >>
