magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -14682 15740 1260 18644
rect -14682 15659 1560 15740
rect 1620 15659 16200 16906
rect -14682 13059 16200 15659
rect -14682 12810 1560 13059
rect 1620 12810 16200 13059
rect -14682 4625 16200 12810
rect -14682 -1260 6694 4625
<< metal2 >>
rect 180 14460 300 14480
rect -60 14452 300 14460
rect -60 14388 208 14452
rect 272 14399 300 14452
rect 272 14388 2940 14399
rect -60 14380 2940 14388
rect 180 14319 2940 14380
rect 180 14299 300 14319
rect 1380 11122 1500 11150
rect 1380 11110 1408 11122
rect -60 11070 1408 11110
rect 1380 11058 1408 11070
rect 1472 11058 1500 11122
rect 1380 11030 1500 11058
rect 1680 10353 1800 10381
rect 1680 10289 1708 10353
rect 1772 10341 1800 10353
rect 1772 10301 2940 10341
rect 1772 10289 1800 10301
rect 1680 10261 1800 10289
rect 1080 10053 1200 10081
rect 1080 9989 1108 10053
rect 1172 10041 1200 10053
rect 1172 10001 2940 10041
rect 1172 9989 1200 10001
rect 1080 9961 1200 9989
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
rect 1980 8455 2100 8483
rect 1980 8391 2008 8455
rect 2072 8443 2100 8455
rect 2072 8403 2940 8443
rect 2072 8391 2100 8403
rect 1980 8363 2100 8391
rect 2280 8155 2400 8183
rect 2280 8091 2308 8155
rect 2372 8143 2400 8155
rect 2372 8103 2940 8143
rect 2372 8091 2400 8103
rect 2280 8063 2400 8091
rect 1680 7315 1800 7343
rect 1680 7251 1708 7315
rect 1772 7303 1800 7315
rect 1772 7263 2940 7303
rect 1772 7251 1800 7263
rect 1680 7223 1800 7251
rect 480 5985 600 6005
rect 480 5977 2940 5985
rect 480 5913 508 5977
rect 572 5913 2940 5977
rect 480 5905 2940 5913
rect 480 5885 600 5905
rect 180 5568 300 5588
rect -60 5560 300 5568
rect -60 5496 208 5560
rect 272 5496 300 5560
rect -60 5488 300 5496
rect 180 5468 300 5488
rect 1980 5477 2100 5505
rect 1980 5413 2008 5477
rect 2072 5465 2100 5477
rect 2072 5425 2940 5465
rect 2072 5413 2100 5425
rect 1980 5385 2100 5413
rect 2280 5177 2400 5205
rect 2280 5113 2308 5177
rect 2372 5165 2400 5177
rect 2372 5125 2940 5165
rect 2372 5113 2400 5125
rect 2280 5085 2400 5113
rect 180 2938 300 2958
rect 180 2930 2940 2938
rect 180 2866 208 2930
rect 272 2866 2940 2930
rect 180 2858 2940 2866
rect 180 2838 300 2858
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
rect 208 14388 272 14452
rect 1408 11058 1472 11122
rect 1708 10289 1772 10353
rect 1108 9989 1172 10053
rect 1708 9320 1772 9384
rect 508 9140 572 9204
rect 2008 8391 2072 8455
rect 2308 8091 2372 8155
rect 1708 7251 1772 7315
rect 508 5913 572 5977
rect 208 5496 272 5560
rect 2008 5413 2072 5477
rect 2308 5113 2372 5177
rect 208 2866 272 2930
rect 808 2166 872 2230
rect 2608 1268 2672 1332
rect 1108 428 1172 492
rect 508 248 572 312
rect 508 28 572 92
<< metal3 >>
rect 180 14452 300 14480
rect 180 14388 208 14452
rect 272 14388 300 14452
rect 180 5560 300 14388
rect 1410 11150 1470 11550
rect 1380 11122 1500 11150
rect 1380 11058 1408 11122
rect 1472 11058 1500 11122
rect 1380 11030 1500 11058
rect 1680 10353 1800 10381
rect 1680 10289 1708 10353
rect 1772 10289 1800 10353
rect 1680 10261 1800 10289
rect 1080 10053 1200 10081
rect 1080 9989 1108 10053
rect 1172 9989 1200 10053
rect 1080 9961 1200 9989
rect 180 5496 208 5560
rect 272 5496 300 5560
rect 180 2930 300 5496
rect 180 2866 208 2930
rect 272 2866 300 2930
rect 180 2838 300 2866
rect 480 9204 600 9232
rect 480 9140 508 9204
rect 572 9140 600 9204
rect 480 5977 600 9140
rect 480 5913 508 5977
rect 572 5913 600 5977
rect 480 312 600 5913
rect 810 2258 870 2658
rect 780 2230 900 2258
rect 780 2166 808 2230
rect 872 2166 900 2230
rect 780 2138 900 2166
rect 1110 520 1170 9961
rect 1710 9412 1770 10261
rect 1680 9384 1800 9412
rect 1680 9320 1708 9384
rect 1772 9320 1800 9384
rect 1680 9292 1800 9320
rect 1710 7343 1770 9292
rect 1980 8455 2100 8483
rect 1980 8391 2008 8455
rect 2072 8391 2100 8455
rect 1980 8363 2100 8391
rect 1680 7315 1800 7343
rect 1680 7251 1708 7315
rect 1772 7251 1800 7315
rect 1680 7223 1800 7251
rect 2010 5505 2070 8363
rect 2280 8155 2400 8183
rect 2280 8091 2308 8155
rect 2372 8091 2400 8155
rect 2280 8063 2400 8091
rect 1980 5477 2100 5505
rect 1980 5413 2008 5477
rect 2072 5413 2100 5477
rect 1980 5385 2100 5413
rect 2310 5205 2370 8063
rect 2280 5177 2400 5205
rect 2280 5113 2308 5177
rect 2372 5113 2400 5177
rect 2280 5085 2400 5113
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
transform -1 0 14840 0 1 6445
box -100 -560 11960 9201
use gain_stage  xg
timestamp 0
transform -1 0 5234 0 1 1460
box -200 -1460 2354 4025
use wilson_in  xw1
timestamp 0
transform 1 0 -12816 0 1 800
box -606 -800 12816 7692
use wilson_in  xw2
timestamp 0
transform 1 0 -12816 0 1 9692
box -606 -800 12816 7692
<< labels >>
flabel metal3 180 14360 300 14480 0 FreeSans 480 0 0 0 vdd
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
