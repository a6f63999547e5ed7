magic
tech sky130A
magscale 1 2
timestamp 1797389278
<< checkpaint >>
rect -5372 13690 1260 15508
rect -5372 12092 1560 13690
rect -5372 11912 3360 12092
rect -5372 11468 3660 11912
rect -5372 10812 7494 11468
rect -7352 6543 7494 10812
rect -7352 -1240 11188 6543
rect -7352 -1260 1860 -1240
rect 2220 -1260 11188 -1240
<< metal2 >>
rect 180 12410 300 12430
rect -60 12402 300 12410
rect -60 12338 208 12402
rect 272 12338 300 12402
rect -60 12330 300 12338
rect 180 12310 300 12330
rect 1980 10812 2100 10832
rect -60 10804 2100 10812
rect -60 10740 2008 10804
rect 2072 10740 2100 10804
rect -60 10732 2100 10740
rect 1980 10712 2100 10732
rect 2280 10632 2400 10652
rect -60 10624 2400 10632
rect -60 10560 2308 10624
rect 2372 10560 2400 10624
rect -60 10552 2400 10560
rect 2280 10532 2400 10552
rect 480 10412 600 10432
rect -60 10404 600 10412
rect -60 10340 508 10404
rect 572 10340 600 10404
rect -60 10332 600 10340
rect 480 10312 600 10332
rect 2280 10028 2400 10048
rect 2280 10020 3540 10028
rect 2280 9956 2308 10020
rect 2372 9956 3540 10020
rect 2280 9948 3540 9956
rect 2280 9928 2400 9948
rect 2880 9848 3000 9868
rect 2880 9840 3540 9848
rect 2880 9776 2908 9840
rect 2972 9776 3540 9840
rect 2880 9768 3540 9776
rect 2880 9748 3000 9768
rect 2580 9668 2700 9688
rect 2580 9660 3540 9668
rect 2580 9596 2608 9660
rect 2672 9596 3540 9660
rect 2580 9588 3540 9596
rect 2580 9568 2700 9588
rect 180 8101 300 8121
rect 180 8093 3540 8101
rect 180 8029 208 8093
rect 272 8029 3540 8093
rect 180 8021 3540 8029
rect 180 8001 300 8021
rect 1380 7934 1500 7954
rect -60 7926 1500 7934
rect -60 7862 1408 7926
rect 1472 7862 1500 7926
rect -60 7854 1500 7862
rect 1380 7834 1500 7854
rect 180 7394 300 7414
rect -60 7386 300 7394
rect -60 7322 208 7386
rect 272 7322 300 7386
rect -60 7314 300 7322
rect 180 7294 300 7314
rect 3180 6003 3300 6023
rect 3180 5995 3540 6003
rect 3180 5931 3208 5995
rect 3272 5931 3540 5995
rect 3180 5923 3540 5931
rect 3180 5903 3300 5923
rect 480 5783 600 5803
rect 480 5775 3540 5783
rect 480 5711 508 5775
rect 572 5711 3540 5775
rect 480 5703 3540 5711
rect 480 5683 600 5703
rect 1680 5476 1800 5496
rect -60 5468 1800 5476
rect -60 5404 1708 5468
rect 1772 5404 1800 5468
rect -60 5396 1800 5404
rect 1680 5376 1800 5396
rect 480 5296 600 5316
rect -60 5288 600 5296
rect -60 5224 508 5288
rect 572 5224 600 5288
rect -60 5216 600 5224
rect 480 5196 600 5216
rect 180 4276 300 4296
rect 180 4268 3540 4276
rect 180 4204 208 4268
rect 272 4204 3540 4268
rect 180 4196 3540 4204
rect 180 4176 300 4196
rect 1680 3876 1800 3896
rect 1680 3868 3540 3876
rect 1680 3804 1708 3868
rect 1772 3804 3540 3868
rect 1680 3796 3540 3804
rect 1680 3776 1800 3796
rect 1080 3696 1200 3716
rect 1080 3688 3540 3696
rect 1080 3624 1108 3688
rect 1172 3624 3540 3688
rect 1080 3616 3540 3624
rect 1080 3596 1200 3616
rect 780 2958 900 2978
rect -60 2950 900 2958
rect -60 2886 808 2950
rect 872 2886 900 2950
rect -60 2878 900 2886
rect 780 2858 900 2878
rect 180 2418 300 2438
rect -60 2410 300 2418
rect -60 2346 208 2410
rect 272 2346 300 2410
rect -60 2338 300 2346
rect 180 2318 300 2338
rect 2580 2298 2700 2318
rect 2580 2290 3540 2298
rect 2580 2226 2608 2290
rect 2672 2226 3540 2290
rect 2580 2218 3540 2226
rect 2580 2198 2700 2218
rect 2880 2118 3000 2138
rect 2880 2110 3540 2118
rect 2880 2046 2908 2110
rect 2972 2046 3540 2110
rect 2880 2038 3540 2046
rect 2880 2018 3000 2038
rect 1980 1518 2100 1538
rect 1980 1510 3540 1518
rect 1980 1446 2008 1510
rect 2072 1446 3540 1510
rect 1980 1438 3540 1446
rect 1980 1418 2100 1438
rect 1080 500 1200 520
rect -60 492 1200 500
rect -60 428 1108 492
rect 1172 428 1200 492
rect -60 420 1200 428
rect 1080 400 1200 420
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
rect 208 12338 272 12402
rect 2008 10740 2072 10804
rect 2308 10560 2372 10624
rect 508 10340 572 10404
rect 2308 9956 2372 10020
rect 2908 9776 2972 9840
rect 2608 9596 2672 9660
rect 208 8029 272 8093
rect 1408 7862 1472 7926
rect 208 7322 272 7386
rect 3208 5931 3272 5995
rect 508 5711 572 5775
rect 1708 5404 1772 5468
rect 508 5224 572 5288
rect 208 4204 272 4268
rect 1708 3804 1772 3868
rect 1108 3624 1172 3688
rect 808 2886 872 2950
rect 208 2346 272 2410
rect 2608 2226 2672 2290
rect 2908 2046 2972 2110
rect 2008 1446 2072 1510
rect 1108 428 1172 492
rect 508 248 572 312
rect 508 28 572 92
<< metal3 >>
rect 180 12402 300 12430
rect 180 12338 208 12402
rect 272 12338 300 12402
rect 180 8093 300 12338
rect 1980 10804 2100 10832
rect 1980 10740 2008 10804
rect 2072 10740 2100 10804
rect 180 8029 208 8093
rect 272 8029 300 8093
rect 180 7386 300 8029
rect 180 7322 208 7386
rect 272 7322 300 7386
rect 180 4268 300 7322
rect 180 4204 208 4268
rect 272 4204 300 4268
rect 180 2410 300 4204
rect 180 2346 208 2410
rect 272 2346 300 2410
rect 180 2318 300 2346
rect 480 10404 600 10432
rect 480 10340 508 10404
rect 572 10340 600 10404
rect 480 5775 600 10340
rect 1380 7926 1500 8354
rect 1380 7862 1408 7926
rect 1472 7862 1500 7926
rect 1380 7834 1500 7862
rect 480 5711 508 5775
rect 572 5711 600 5775
rect 480 5288 600 5711
rect 480 5224 508 5288
rect 572 5224 600 5288
rect 480 312 600 5224
rect 1680 5468 1800 5496
rect 1680 5404 1708 5468
rect 1772 5404 1800 5468
rect 1680 3868 1800 5404
rect 1680 3804 1708 3868
rect 1772 3804 1800 3868
rect 1680 3776 1800 3804
rect 1080 3688 1200 3716
rect 1080 3624 1108 3688
rect 1172 3624 1200 3688
rect 780 2950 900 3378
rect 780 2886 808 2950
rect 872 2886 900 2950
rect 780 2858 900 2886
rect 1080 492 1200 3624
rect 1980 1510 2100 10740
rect 2280 10624 2400 10652
rect 2280 10560 2308 10624
rect 2372 10560 2400 10624
rect 2280 10020 2400 10560
rect 2280 9956 2308 10020
rect 2372 9956 2400 10020
rect 2280 9928 2400 9956
rect 2880 9840 3000 9868
rect 2880 9776 2908 9840
rect 2972 9776 3000 9840
rect 2580 9660 2700 9688
rect 2580 9596 2608 9660
rect 2672 9596 2700 9660
rect 2580 2290 2700 9596
rect 2580 2226 2608 2290
rect 2672 2226 2700 2290
rect 2580 2198 2700 2226
rect 2880 2110 3000 9776
rect 3180 5995 3300 6423
rect 3180 5931 3208 5995
rect 3272 5931 3300 5995
rect 3180 5903 3300 5931
rect 2880 2046 2908 2110
rect 2972 2046 3000 2110
rect 2880 2018 3000 2046
rect 1980 1446 2008 1510
rect 2072 1446 2100 1510
rect 1980 1418 2100 1446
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
timestamp 1797389278
transform 1 0 -2112 0 1 10332
box -2000 -380 2112 3916
use diff_stage  xd
timestamp 1797389277
transform -1 0 9728 0 1 440
box -200 -440 6248 4843
use gain_stage  xg
timestamp 1797389278
transform -1 0 6034 0 1 6663
box -200 -980 2554 3545
use wilson_in  xw1
timestamp 1797389277
transform 1 0 -5732 0 1 800
box -360 -800 5732 3776
use wilson_in  xw2
timestamp 1797389277
transform 1 0 -5732 0 1 5776
box -360 -800 5732 3776
<< labels >>
flabel metal3 180 12310 300 12430 0 FreeSans 480 0 0 0 vdd
port 1 nsew
flabel metal3 480 10312 600 10432 0 FreeSans 480 0 0 0 vss
port 2 nsew
flabel metal3 780 3258 900 3378 0 FreeSans 480 0 0 0 i1
port 3 nsew
flabel metal3 1380 8234 1500 8354 0 FreeSans 480 0 0 0 i2
port 4 nsew
flabel metal3 3180 6303 3300 6423 0 FreeSans 480 0 0 0 out
port 5 nsew
<< end >>
