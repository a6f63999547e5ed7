magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -14682 14939 1260 15644
rect -14682 14919 1560 14939
rect 1620 14919 12612 16166
rect -14682 12319 12612 14919
rect -14682 11310 1560 12319
rect 1620 11310 12612 12319
rect -14682 547 12612 11310
rect -14682 -1260 6328 547
<< metal2 >>
rect 180 13659 300 13679
rect 180 13651 2940 13659
rect 180 13587 208 13651
rect 272 13587 2940 13651
rect 180 13579 2940 13587
rect 180 13559 300 13579
rect 180 11460 300 11480
rect -60 11452 300 11460
rect -60 11388 208 11452
rect 272 11388 300 11452
rect -60 11380 300 11388
rect 180 11360 300 11380
rect 1380 9622 1500 9650
rect 1380 9610 1408 9622
rect -60 9570 1408 9610
rect 1380 9558 1408 9570
rect 1472 9558 1500 9622
rect 1380 9530 1500 9558
rect 1680 9013 1800 9041
rect 1680 8949 1708 9013
rect 1772 9001 1800 9013
rect 1772 8961 2940 9001
rect 1772 8949 1800 8961
rect 1680 8921 1800 8949
rect 1680 7884 1800 7912
rect 1680 7872 1708 7884
rect -60 7832 1708 7872
rect 1680 7820 1708 7832
rect 1772 7820 1800 7884
rect 1680 7792 1800 7820
rect 480 7712 600 7732
rect -60 7704 600 7712
rect -60 7640 508 7704
rect 572 7640 600 7704
rect -60 7632 600 7640
rect 480 7612 600 7632
rect 1980 6215 2100 6243
rect 1980 6151 2008 6215
rect 2072 6203 2100 6215
rect 2072 6163 2940 6203
rect 2072 6151 2100 6163
rect 1980 6123 2100 6151
rect 2280 5915 2400 5943
rect 2280 5851 2308 5915
rect 2372 5903 2400 5915
rect 2372 5863 2940 5903
rect 2372 5851 2400 5863
rect 2280 5823 2400 5851
rect 180 4068 300 4088
rect -60 4060 300 4068
rect -60 3996 208 4060
rect 272 3996 300 4060
rect -60 3988 300 3996
rect 180 3968 300 3988
rect 1080 3537 1200 3565
rect 1080 3473 1108 3537
rect 1172 3525 1200 3537
rect 1172 3485 2940 3525
rect 1172 3473 1200 3485
rect 1080 3445 1200 3473
rect 1680 3237 1800 3265
rect 1680 3173 1708 3237
rect 1772 3225 1800 3237
rect 1772 3185 2940 3225
rect 1772 3173 1800 3185
rect 1680 3145 1800 3173
rect 780 2230 900 2258
rect 780 2218 808 2230
rect -60 2178 808 2218
rect 780 2166 808 2178
rect 872 2166 900 2230
rect 780 2138 900 2166
rect 480 1907 600 1927
rect 480 1899 2940 1907
rect 480 1835 508 1899
rect 572 1835 2940 1899
rect 480 1827 2940 1835
rect 480 1807 600 1827
rect 1980 1399 2100 1427
rect 1980 1335 2008 1399
rect 2072 1387 2100 1399
rect 2072 1347 2940 1387
rect 2072 1335 2100 1347
rect 1980 1307 2100 1335
rect 2280 1216 2400 1244
rect 2280 1152 2308 1216
rect 2372 1204 2400 1216
rect 2372 1164 2940 1204
rect 2372 1152 2400 1164
rect 2280 1124 2400 1152
rect 180 890 300 910
rect 180 882 2940 890
rect 180 818 208 882
rect 272 818 2940 882
rect 180 810 2940 818
rect 180 790 300 810
rect 2580 622 2700 650
rect 2580 558 2608 622
rect 2672 610 2700 622
rect 2672 570 2940 610
rect 2672 558 2700 570
rect 2580 530 2700 558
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
rect 208 13587 272 13651
rect 208 11388 272 11452
rect 1408 9558 1472 9622
rect 1708 8949 1772 9013
rect 1708 7820 1772 7884
rect 508 7640 572 7704
rect 2008 6151 2072 6215
rect 2308 5851 2372 5915
rect 208 3996 272 4060
rect 1108 3473 1172 3537
rect 1708 3173 1772 3237
rect 808 2166 872 2230
rect 508 1835 572 1899
rect 2008 1335 2072 1399
rect 2308 1152 2372 1216
rect 208 818 272 882
rect 2608 558 2672 622
rect 1108 428 1172 492
rect 508 248 572 312
rect 508 28 572 92
<< metal3 >>
rect 180 13651 300 13679
rect 180 13587 208 13651
rect 272 13587 300 13651
rect 180 11452 300 13587
rect 180 11388 208 11452
rect 272 11388 300 11452
rect 180 4060 300 11388
rect 1410 9650 1470 10050
rect 1380 9622 1500 9650
rect 1380 9558 1408 9622
rect 1472 9558 1500 9622
rect 1380 9530 1500 9558
rect 1680 9013 1800 9041
rect 1680 8949 1708 9013
rect 1772 8949 1800 9013
rect 1680 8921 1800 8949
rect 1710 7912 1770 8921
rect 1680 7884 1800 7912
rect 1680 7820 1708 7884
rect 1772 7820 1800 7884
rect 1680 7792 1800 7820
rect 180 3996 208 4060
rect 272 3996 300 4060
rect 180 882 300 3996
rect 180 818 208 882
rect 272 818 300 882
rect 180 790 300 818
rect 480 7704 600 7732
rect 480 7640 508 7704
rect 572 7640 600 7704
rect 480 1899 600 7640
rect 1080 3537 1200 3565
rect 1080 3473 1108 3537
rect 1172 3473 1200 3537
rect 1080 3445 1200 3473
rect 810 2258 870 2658
rect 780 2230 900 2258
rect 780 2166 808 2230
rect 872 2166 900 2230
rect 780 2138 900 2166
rect 480 1835 508 1899
rect 572 1835 600 1899
rect 480 312 600 1835
rect 1110 520 1170 3445
rect 1710 3265 1770 7792
rect 1980 6215 2100 6243
rect 1980 6151 2008 6215
rect 2072 6151 2100 6215
rect 1980 6123 2100 6151
rect 1680 3237 1800 3265
rect 1680 3173 1708 3237
rect 1772 3173 1800 3237
rect 1680 3145 1800 3173
rect 2010 1427 2070 6123
rect 2280 5915 2400 5943
rect 2280 5851 2308 5915
rect 2372 5851 2400 5915
rect 2280 5823 2400 5851
rect 1980 1399 2100 1427
rect 1980 1335 2008 1399
rect 2072 1335 2100 1399
rect 1980 1307 2100 1335
rect 2310 1244 2370 5823
rect 2280 1216 2400 1244
rect 2280 1152 2308 1216
rect 2372 1152 2400 1216
rect 2280 1124 2400 1152
rect 2610 650 2670 1050
rect 2580 622 2700 650
rect 2580 558 2608 622
rect 2672 558 2700 622
rect 2580 530 2700 558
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
transform -1 0 11152 0 1 2367
box -200 -560 8272 12539
use gain_stage  xg
timestamp 0
transform -1 0 4968 0 1 60
box -100 -60 2088 1347
use wilson_in  xw1
timestamp 0
transform 1 0 -12816 0 1 800
box -606 -800 12816 6192
use wilson_in  xw2
timestamp 0
transform 1 0 -12816 0 1 8192
box -606 -800 12816 6192
<< labels >>
flabel metal3 180 13559 300 13679 0 FreeSans 480 0 0 0 vdd
port 1 nsew power bidirectional
flabel metal3 480 7612 600 7732 0 FreeSans 480 0 0 0 vss
port 2 nsew ground bidirectional
flabel metal3 810 2538 870 2658 0 FreeSans 480 0 0 0 i1
port 3 nsew signal input
flabel metal3 1410 9930 1470 10050 0 FreeSans 480 0 0 0 i2
port 4 nsew signal input
flabel metal3 2610 930 2670 1050 0 FreeSans 480 0 0 0 out
port 5 nsew signal output
<< end >>
