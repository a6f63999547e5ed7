magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -5372 14490 1260 17308
rect -5372 13112 1560 14490
rect -5372 12948 3630 13112
rect -5372 11612 7494 12948
rect -10152 7623 7494 11612
rect -10152 -1240 11188 7623
rect -10152 -1260 1860 -1240
rect 2220 -1260 11188 -1240
<< metal2 >>
rect 180 13210 300 13230
rect -60 13202 300 13210
rect -60 13138 208 13202
rect 272 13138 300 13202
rect -60 13130 300 13138
rect 180 13110 300 13130
rect 1980 11604 2100 11632
rect 1980 11592 2008 11604
rect -60 11552 2008 11592
rect 1980 11540 2008 11552
rect 2072 11540 2100 11604
rect 1980 11512 2100 11540
rect 2280 11488 2400 11528
rect 2280 11448 3540 11488
rect 2280 11424 2400 11448
rect 2280 11412 2308 11424
rect -60 11372 2308 11412
rect 2280 11360 2308 11372
rect 2372 11360 2400 11424
rect 2280 11332 2400 11360
rect 2880 11320 3000 11348
rect 2880 11256 2908 11320
rect 2972 11308 3000 11320
rect 2972 11268 3540 11308
rect 2972 11256 3000 11268
rect 480 11212 600 11232
rect 2880 11228 3000 11256
rect -60 11204 600 11212
rect -60 11140 508 11204
rect 572 11140 600 11204
rect -60 11132 600 11140
rect 480 11112 600 11132
rect 2580 11140 2700 11168
rect 2580 11076 2608 11140
rect 2672 11128 2700 11140
rect 2672 11088 3540 11128
rect 2672 11076 2700 11088
rect 2580 11048 2700 11076
rect 180 9181 300 9201
rect 180 9173 3540 9181
rect 180 9109 208 9173
rect 272 9109 3540 9173
rect 180 9101 3540 9109
rect 180 9081 300 9101
rect 1380 7926 1500 7954
rect 1380 7914 1408 7926
rect -60 7874 1408 7914
rect 1380 7862 1408 7874
rect 1472 7862 1500 7926
rect 1380 7834 1500 7862
rect 180 7394 300 7414
rect -60 7386 300 7394
rect -60 7322 208 7386
rect 272 7322 300 7386
rect -60 7314 300 7322
rect 180 7294 300 7314
rect 3180 7075 3300 7103
rect 3180 7011 3208 7075
rect 3272 7063 3300 7075
rect 3272 7023 3540 7063
rect 3272 7011 3300 7023
rect 3180 6983 3300 7011
rect 480 6863 600 6883
rect 480 6855 3540 6863
rect 480 6791 508 6855
rect 572 6791 3540 6855
rect 480 6783 3540 6791
rect 480 6763 600 6783
rect 1680 5868 1800 5896
rect 1680 5856 1708 5868
rect -60 5816 1708 5856
rect 1680 5804 1708 5816
rect 1772 5804 1800 5868
rect 1680 5776 1800 5804
rect 480 5696 600 5716
rect -60 5688 600 5696
rect -60 5624 508 5688
rect 572 5624 600 5688
rect -60 5616 600 5624
rect 480 5596 600 5616
rect 180 4356 300 4376
rect 180 4348 3540 4356
rect 180 4284 208 4348
rect 272 4284 3540 4348
rect 180 4276 3540 4284
rect 180 4256 300 4276
rect 1680 3768 1800 3796
rect 1680 3704 1708 3768
rect 1772 3756 1800 3768
rect 1772 3716 3540 3756
rect 1772 3704 1800 3716
rect 1680 3676 1800 3704
rect 1080 3588 1200 3616
rect 1080 3524 1108 3588
rect 1172 3576 1200 3588
rect 1172 3536 3540 3576
rect 1172 3524 1200 3536
rect 1080 3496 1200 3524
rect 2580 2690 2700 2718
rect 2580 2626 2608 2690
rect 2672 2678 2700 2690
rect 2672 2638 3540 2678
rect 2672 2626 2700 2638
rect 2580 2598 2700 2626
rect 780 2550 900 2578
rect 780 2538 808 2550
rect -60 2498 808 2538
rect 780 2486 808 2498
rect 872 2486 900 2550
rect 780 2458 900 2486
rect 2880 2510 3000 2538
rect 2880 2446 2908 2510
rect 2972 2498 3000 2510
rect 2972 2458 3540 2498
rect 2972 2446 3000 2458
rect 2880 2418 3000 2446
rect 180 2018 300 2038
rect -60 2010 300 2018
rect -60 1946 208 2010
rect 272 1946 300 2010
rect -60 1938 300 1946
rect 180 1918 300 1938
rect 1980 1910 2100 1938
rect 1980 1846 2008 1910
rect 2072 1898 2100 1910
rect 2072 1858 3540 1898
rect 2072 1846 2100 1858
rect 1980 1818 2100 1846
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
rect 2008 11540 2072 11604
rect 2308 11360 2372 11424
rect 2908 11256 2972 11320
rect 508 11140 572 11204
rect 2608 11076 2672 11140
rect 208 9109 272 9173
rect 1408 7862 1472 7926
rect 208 7322 272 7386
rect 3208 7011 3272 7075
rect 508 6791 572 6855
rect 1708 5804 1772 5868
rect 508 5624 572 5688
rect 208 4284 272 4348
rect 1708 3704 1772 3768
rect 1108 3524 1172 3588
rect 2608 2626 2672 2690
rect 808 2486 872 2550
rect 2908 2446 2972 2510
rect 208 1946 272 2010
rect 2008 1846 2072 1910
rect 1108 428 1172 492
rect 508 248 572 312
rect 508 28 572 92
<< metal3 >>
rect 180 13202 300 13230
rect 180 13138 208 13202
rect 272 13138 300 13202
rect 180 9173 300 13138
rect 1980 11604 2100 11632
rect 1980 11540 2008 11604
rect 2072 11540 2100 11604
rect 1980 11512 2100 11540
rect 180 9109 208 9173
rect 272 9109 300 9173
rect 180 7386 300 9109
rect 180 7322 208 7386
rect 272 7322 300 7386
rect 180 4348 300 7322
rect 180 4284 208 4348
rect 272 4284 300 4348
rect 180 2010 300 4284
rect 180 1946 208 2010
rect 272 1946 300 2010
rect 180 1918 300 1946
rect 480 11204 600 11232
rect 480 11140 508 11204
rect 572 11140 600 11204
rect 480 6855 600 11140
rect 1410 7954 1470 8354
rect 1380 7926 1500 7954
rect 1380 7862 1408 7926
rect 1472 7862 1500 7926
rect 1380 7834 1500 7862
rect 480 6791 508 6855
rect 572 6791 600 6855
rect 480 5688 600 6791
rect 1680 5868 1800 5896
rect 1680 5804 1708 5868
rect 1772 5804 1800 5868
rect 1680 5776 1800 5804
rect 480 5624 508 5688
rect 572 5624 600 5688
rect 480 312 600 5624
rect 1710 3796 1770 5776
rect 1680 3768 1800 3796
rect 1680 3704 1708 3768
rect 1772 3704 1800 3768
rect 1680 3676 1800 3704
rect 1080 3588 1200 3616
rect 1080 3524 1108 3588
rect 1172 3524 1200 3588
rect 1080 3496 1200 3524
rect 810 2578 870 2978
rect 780 2550 900 2578
rect 780 2486 808 2550
rect 872 2486 900 2550
rect 780 2458 900 2486
rect 1110 520 1170 3496
rect 2010 1938 2070 11512
rect 2310 11452 2370 11852
rect 2280 11424 2400 11452
rect 2280 11360 2308 11424
rect 2372 11360 2400 11424
rect 2280 11332 2400 11360
rect 2880 11320 3000 11348
rect 2880 11256 2908 11320
rect 2972 11256 3000 11320
rect 2880 11228 3000 11256
rect 2580 11140 2700 11168
rect 2580 11076 2608 11140
rect 2672 11076 2700 11140
rect 2580 11048 2700 11076
rect 2610 2718 2670 11048
rect 2580 2690 2700 2718
rect 2580 2626 2608 2690
rect 2672 2626 2700 2690
rect 2580 2598 2700 2626
rect 2910 2538 2970 11228
rect 3210 7103 3270 7503
rect 3180 7075 3300 7103
rect 3180 7011 3208 7075
rect 3272 7011 3300 7075
rect 3180 6983 3300 7011
rect 2880 2510 3000 2538
rect 2880 2446 2908 2510
rect 2972 2446 3000 2510
rect 2880 2418 3000 2446
rect 1980 1910 2100 1938
rect 1980 1846 2008 1910
rect 2072 1846 2100 1910
rect 1980 1818 2100 1846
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
transform -1 0 9728 0 1 440
box -200 -440 6248 5923
use gain_stage  xg
timestamp 0
transform -1 0 6034 0 1 7743
box -200 -980 2554 3945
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
flabel metal3 3210 7383 3270 7503 0 FreeSans 480 0 0 0 out
port 5 nsew signal output
<< end >>
