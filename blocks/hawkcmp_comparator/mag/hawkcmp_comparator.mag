magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -14682 16529 1260 18644
rect -14682 16509 1560 16529
rect 1620 16509 16684 17756
rect -14682 13909 16684 16509
rect -14682 12810 1560 13909
rect 1620 12810 16684 13909
rect -14682 4425 16684 12810
rect -14682 -1260 6694 4425
<< metal2 >>
rect 180 15249 300 15269
rect 180 15241 2940 15249
rect 180 15177 208 15241
rect 272 15177 2940 15241
rect 180 15169 2940 15177
rect 180 15149 300 15169
rect 180 14460 300 14480
rect -60 14452 300 14460
rect -60 14388 208 14452
rect 272 14388 300 14452
rect -60 14380 300 14388
rect 180 14360 300 14380
rect 1380 11122 1500 11150
rect 1380 11110 1408 11122
rect -60 11070 1408 11110
rect 1380 11058 1408 11070
rect 1472 11058 1500 11122
rect 1380 11030 1500 11058
rect 1680 10603 1800 10631
rect 1680 10539 1708 10603
rect 1772 10591 1800 10603
rect 1772 10551 2940 10591
rect 1772 10539 1800 10551
rect 1680 10511 1800 10539
rect 1680 9384 1800 9412
rect 1680 9372 1708 9384
rect -60 9332 1708 9372
rect 1680 9320 1708 9332
rect 1772 9320 1800 9384
rect 1680 9292 1800 9320
rect 480 9212 600 9232
rect -60 9204 600 9212
rect -60 9140 508 9204
rect 572 9140 600 9204
rect -60 9132 600 9140
rect 480 9112 600 9132
rect 1980 7805 2100 7833
rect 1980 7741 2008 7805
rect 2072 7793 2100 7805
rect 2072 7753 2940 7793
rect 2072 7741 2100 7753
rect 1980 7713 2100 7741
rect 2280 7505 2400 7533
rect 2280 7441 2308 7505
rect 2372 7493 2400 7505
rect 2372 7453 2940 7493
rect 2372 7441 2400 7453
rect 2280 7413 2400 7441
rect 1080 6965 1200 6993
rect 1080 6901 1108 6965
rect 1172 6953 1200 6965
rect 1172 6913 2940 6953
rect 1172 6901 1200 6913
rect 1080 6873 1200 6901
rect 1680 6665 1800 6693
rect 1680 6601 1708 6665
rect 1772 6653 1800 6665
rect 1772 6613 2940 6653
rect 1772 6601 1800 6613
rect 1680 6573 1800 6601
rect 480 5785 600 5805
rect 480 5777 2940 5785
rect 480 5713 508 5777
rect 572 5713 2940 5777
rect 480 5705 2940 5713
rect 480 5685 600 5705
rect 180 5568 300 5588
rect -60 5560 300 5568
rect -60 5496 208 5560
rect 272 5496 300 5560
rect -60 5488 300 5496
rect 180 5468 300 5488
rect 1980 5277 2100 5305
rect 1980 5213 2008 5277
rect 2072 5265 2100 5277
rect 2072 5225 2940 5265
rect 2072 5213 2100 5225
rect 1980 5185 2100 5213
rect 2280 4977 2400 5005
rect 2280 4913 2308 4977
rect 2372 4965 2400 4977
rect 2372 4925 2940 4965
rect 2372 4913 2400 4925
rect 2280 4885 2400 4913
rect 180 2838 300 2858
rect 180 2830 2940 2838
rect 180 2766 208 2830
rect 272 2766 2940 2830
rect 180 2758 2940 2766
rect 180 2738 300 2758
rect 780 2230 900 2258
rect 780 2218 808 2230
rect -60 2178 808 2218
rect 780 2166 808 2178
rect 872 2166 900 2230
rect 780 2138 900 2166
rect 2580 1332 2700 1360
rect 2580 1268 2608 1332
rect 2672 1320 2700 1332
rect 2672 1280 2940 1320
rect 2672 1268 2700 1280
rect 2580 1240 2700 1268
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
rect 480 92 2940 100
rect 480 28 508 92
rect 572 28 2940 92
rect 480 20 2940 28
rect 480 0 600 20
<< via2 >>
rect 208 15177 272 15241
rect 208 14388 272 14452
rect 1408 11058 1472 11122
rect 1708 10539 1772 10603
rect 1708 9320 1772 9384
rect 508 9140 572 9204
rect 2008 7741 2072 7805
rect 2308 7441 2372 7505
rect 1108 6901 1172 6965
rect 1708 6601 1772 6665
rect 508 5713 572 5777
rect 208 5496 272 5560
rect 2008 5213 2072 5277
rect 2308 4913 2372 4977
rect 208 2766 272 2830
rect 808 2166 872 2230
rect 2608 1268 2672 1332
rect 1108 428 1172 492
rect 508 248 572 312
rect 508 28 572 92
<< metal3 >>
rect 180 15241 300 15269
rect 180 15177 208 15241
rect 272 15177 300 15241
rect 180 14452 300 15177
rect 180 14388 208 14452
rect 272 14388 300 14452
rect 180 5560 300 14388
rect 1410 11150 1470 11550
rect 1380 11122 1500 11150
rect 1380 11058 1408 11122
rect 1472 11058 1500 11122
rect 1380 11030 1500 11058
rect 1680 10603 1800 10631
rect 1680 10539 1708 10603
rect 1772 10539 1800 10603
rect 1680 10511 1800 10539
rect 1710 9412 1770 10511
rect 1680 9384 1800 9412
rect 1680 9320 1708 9384
rect 1772 9320 1800 9384
rect 1680 9292 1800 9320
rect 180 5496 208 5560
rect 272 5496 300 5560
rect 180 2830 300 5496
rect 180 2766 208 2830
rect 272 2766 300 2830
rect 180 2738 300 2766
rect 480 9204 600 9232
rect 480 9140 508 9204
rect 572 9140 600 9204
rect 480 5777 600 9140
rect 1080 6965 1200 6993
rect 1080 6901 1108 6965
rect 1172 6901 1200 6965
rect 1080 6873 1200 6901
rect 480 5713 508 5777
rect 572 5713 600 5777
rect 480 312 600 5713
rect 810 2258 870 2658
rect 780 2230 900 2258
rect 780 2166 808 2230
rect 872 2166 900 2230
rect 780 2138 900 2166
rect 1110 520 1170 6873
rect 1710 6693 1770 9292
rect 1980 7805 2100 7833
rect 1980 7741 2008 7805
rect 2072 7741 2100 7805
rect 1980 7713 2100 7741
rect 1680 6665 1800 6693
rect 1680 6601 1708 6665
rect 1772 6601 1800 6665
rect 1680 6573 1800 6601
rect 2010 5305 2070 7713
rect 2280 7505 2400 7533
rect 2280 7441 2308 7505
rect 2372 7441 2400 7505
rect 2280 7413 2400 7441
rect 1980 5277 2100 5305
rect 1980 5213 2008 5277
rect 2072 5213 2100 5277
rect 1980 5185 2100 5213
rect 2310 5005 2370 7413
rect 2280 4977 2400 5005
rect 2280 4913 2308 4977
rect 2372 4913 2400 4977
rect 2280 4885 2400 4913
rect 2610 1360 2670 1760
rect 2580 1332 2700 1360
rect 2580 1268 2608 1332
rect 2672 1268 2700 1332
rect 2580 1240 2700 1268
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
use diff_stage  xd
timestamp 0
transform -1 0 15224 0 1 6245
box -200 -560 12344 10251
use gain_stage  xg
timestamp 0
transform -1 0 5234 0 1 1460
box -200 -1460 2354 3825
use wilson_in  xw1
timestamp 0
transform 1 0 -12816 0 1 800
box -606 -800 12816 7692
use wilson_in  xw2
timestamp 0
transform 1 0 -12816 0 1 9692
box -606 -800 12816 7692
<< labels >>
flabel metal3 180 15149 300 15269 0 FreeSans 480 0 0 0 vdd
port 1 nsew power bidirectional
flabel metal3 480 9112 600 9232 0 FreeSans 480 0 0 0 vss
port 2 nsew ground bidirectional
flabel metal3 810 2538 870 2658 0 FreeSans 480 0 0 0 i1
port 3 nsew signal input
flabel metal3 1410 11430 1470 11550 0 FreeSans 480 0 0 0 i2
port 4 nsew signal input
flabel metal3 2610 1640 2670 1760 0 FreeSans 480 0 0 0 out
port 5 nsew signal output
<< end >>
