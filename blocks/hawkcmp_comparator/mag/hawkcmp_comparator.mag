magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -14682 15039 1260 15644
rect -14682 15019 1560 15039
rect 1620 15019 12176 16346
rect -14682 12419 12176 15019
rect -14682 11310 1560 12419
rect 1620 11310 12176 12419
rect -14682 647 12176 11310
rect -14682 -1260 6628 647
<< metal2 >>
rect 180 13759 300 13779
rect 180 13751 2940 13759
rect 180 13687 208 13751
rect 272 13687 2940 13751
rect 180 13679 2940 13687
rect 180 13659 300 13679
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
rect 1680 9113 1800 9141
rect 1680 9049 1708 9113
rect 1772 9101 1800 9113
rect 1772 9061 2940 9101
rect 1772 9049 1800 9061
rect 1680 9021 1800 9049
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
rect 1980 6315 2100 6343
rect 1980 6251 2008 6315
rect 2072 6303 2100 6315
rect 2072 6263 2940 6303
rect 2072 6251 2100 6263
rect 1980 6223 2100 6251
rect 2280 6015 2400 6043
rect 2280 5951 2308 6015
rect 2372 6003 2400 6015
rect 2372 5963 2940 6003
rect 2372 5951 2400 5963
rect 2280 5923 2400 5951
rect 180 4068 300 4088
rect -60 4060 300 4068
rect -60 3996 208 4060
rect 272 3996 300 4060
rect -60 3988 300 3996
rect 180 3968 300 3988
rect 1080 3637 1200 3665
rect 1080 3573 1108 3637
rect 1172 3625 1200 3637
rect 1172 3585 2940 3625
rect 1172 3573 1200 3585
rect 1080 3545 1200 3573
rect 1680 3337 1800 3365
rect 1680 3273 1708 3337
rect 1772 3325 1800 3337
rect 1772 3285 2940 3325
rect 1772 3273 1800 3285
rect 1680 3245 1800 3273
rect 780 2230 900 2258
rect 780 2218 808 2230
rect -60 2178 808 2218
rect 780 2166 808 2178
rect 872 2166 900 2230
rect 780 2138 900 2166
rect 480 2007 600 2027
rect 480 1999 2940 2007
rect 480 1935 508 1999
rect 572 1935 2940 1999
rect 480 1927 2940 1935
rect 480 1907 600 1927
rect 1980 1499 2100 1527
rect 1980 1435 2008 1499
rect 2072 1487 2100 1499
rect 2072 1447 2940 1487
rect 2072 1435 2100 1447
rect 1980 1407 2100 1435
rect 2280 1316 2400 1344
rect 2280 1252 2308 1316
rect 2372 1304 2400 1316
rect 2372 1264 2940 1304
rect 2372 1252 2400 1264
rect 2280 1224 2400 1252
rect 180 990 300 1010
rect 180 982 2940 990
rect 180 918 208 982
rect 272 918 2940 982
rect 180 910 2940 918
rect 180 890 300 910
rect 2580 722 2700 750
rect 2580 658 2608 722
rect 2672 710 2700 722
rect 2672 670 2940 710
rect 2672 658 2700 670
rect 2580 630 2700 658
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
rect 208 13687 272 13751
rect 208 11388 272 11452
rect 1408 9558 1472 9622
rect 1708 9049 1772 9113
rect 1708 7820 1772 7884
rect 508 7640 572 7704
rect 2008 6251 2072 6315
rect 2308 5951 2372 6015
rect 208 3996 272 4060
rect 1108 3573 1172 3637
rect 1708 3273 1772 3337
rect 808 2166 872 2230
rect 508 1935 572 1999
rect 2008 1435 2072 1499
rect 2308 1252 2372 1316
rect 208 918 272 982
rect 2608 658 2672 722
rect 1108 428 1172 492
rect 508 248 572 312
rect 508 28 572 92
<< metal3 >>
rect 180 13751 300 13779
rect 180 13687 208 13751
rect 272 13687 300 13751
rect 180 11452 300 13687
rect 180 11388 208 11452
rect 272 11388 300 11452
rect 180 4060 300 11388
rect 1410 9650 1470 10050
rect 1380 9622 1500 9650
rect 1380 9558 1408 9622
rect 1472 9558 1500 9622
rect 1380 9530 1500 9558
rect 1680 9113 1800 9141
rect 1680 9049 1708 9113
rect 1772 9049 1800 9113
rect 1680 9021 1800 9049
rect 1710 7912 1770 9021
rect 1680 7884 1800 7912
rect 1680 7820 1708 7884
rect 1772 7820 1800 7884
rect 1680 7792 1800 7820
rect 180 3996 208 4060
rect 272 3996 300 4060
rect 180 982 300 3996
rect 180 918 208 982
rect 272 918 300 982
rect 180 890 300 918
rect 480 7704 600 7732
rect 480 7640 508 7704
rect 572 7640 600 7704
rect 480 1999 600 7640
rect 1080 3637 1200 3665
rect 1080 3573 1108 3637
rect 1172 3573 1200 3637
rect 1080 3545 1200 3573
rect 810 2258 870 2658
rect 780 2230 900 2258
rect 780 2166 808 2230
rect 872 2166 900 2230
rect 780 2138 900 2166
rect 480 1935 508 1999
rect 572 1935 600 1999
rect 480 312 600 1935
rect 1110 520 1170 3545
rect 1710 3365 1770 7792
rect 1980 6315 2100 6343
rect 1980 6251 2008 6315
rect 2072 6251 2100 6315
rect 1980 6223 2100 6251
rect 1680 3337 1800 3365
rect 1680 3273 1708 3337
rect 1772 3273 1800 3337
rect 1680 3245 1800 3273
rect 2010 1527 2070 6223
rect 2280 6015 2400 6043
rect 2280 5951 2308 6015
rect 2372 5951 2400 6015
rect 2280 5923 2400 5951
rect 1980 1499 2100 1527
rect 1980 1435 2008 1499
rect 2072 1435 2100 1499
rect 1980 1407 2100 1435
rect 2310 1344 2370 5923
rect 2280 1316 2400 1344
rect 2280 1252 2308 1316
rect 2372 1252 2400 1316
rect 2280 1224 2400 1252
rect 2610 750 2670 1150
rect 2580 722 2700 750
rect 2580 658 2608 722
rect 2672 658 2700 722
rect 2580 630 2700 658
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
transform -1 0 10816 0 1 2467
box -100 -560 7936 12619
use gain_stage  xg
timestamp 0
transform -1 0 5268 0 1 60
box -100 -60 2388 1447
use wilson_in  xw1
timestamp 0
transform 1 0 -12816 0 1 800
box -606 -800 12816 6192
use wilson_in  xw2
timestamp 0
transform 1 0 -12816 0 1 8192
box -606 -800 12816 6192
<< labels >>
flabel metal3 180 13659 300 13779 0 FreeSans 480 0 0 0 vdd
port 1 nsew power bidirectional
flabel metal3 480 7612 600 7732 0 FreeSans 480 0 0 0 vss
port 2 nsew ground bidirectional
flabel metal3 810 2538 870 2658 0 FreeSans 480 0 0 0 i1
port 3 nsew signal input
flabel metal3 1410 9930 1470 10050 0 FreeSans 480 0 0 0 i2
port 4 nsew signal input
flabel metal3 2610 1030 2670 1150 0 FreeSans 480 0 0 0 out
port 5 nsew signal output
<< end >>
