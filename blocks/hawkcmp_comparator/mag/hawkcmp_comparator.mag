magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -14682 15740 1260 18644
rect -14682 12810 1560 15740
rect 1620 12810 16684 13878
rect -14682 547 16684 12810
rect -14682 -1260 6328 547
<< metal2 >>
rect 180 14460 300 14480
rect -60 14452 300 14460
rect -60 14388 208 14452
rect 272 14388 300 14452
rect -60 14380 300 14388
rect 180 14360 300 14380
rect 180 11371 300 11391
rect 180 11363 2940 11371
rect 180 11299 208 11363
rect 272 11299 2940 11363
rect 180 11291 2940 11299
rect 180 11271 300 11291
rect 1380 11122 1500 11150
rect 1380 11110 1408 11122
rect -60 11070 1408 11110
rect 1380 11058 1408 11070
rect 1472 11058 1500 11122
rect 1380 11030 1500 11058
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
rect 1680 6725 1800 6753
rect 1680 6661 1708 6725
rect 1772 6713 1800 6725
rect 1772 6673 2940 6713
rect 1772 6661 1800 6673
rect 1680 6633 1800 6661
rect 180 5568 300 5588
rect -60 5560 300 5568
rect -60 5496 208 5560
rect 272 5496 300 5560
rect -60 5488 300 5496
rect 180 5468 300 5488
rect 1980 3927 2100 3955
rect 1980 3863 2008 3927
rect 2072 3915 2100 3927
rect 2072 3875 2940 3915
rect 2072 3863 2100 3875
rect 1980 3835 2100 3863
rect 2280 3627 2400 3655
rect 2280 3563 2308 3627
rect 2372 3615 2400 3627
rect 2372 3575 2940 3615
rect 2372 3563 2400 3575
rect 2280 3535 2400 3563
rect 1080 3087 1200 3115
rect 1080 3023 1108 3087
rect 1172 3075 1200 3087
rect 1172 3035 2940 3075
rect 1172 3023 1200 3035
rect 1080 2995 1200 3023
rect 1680 2787 1800 2815
rect 1680 2723 1708 2787
rect 1772 2775 1800 2787
rect 1772 2735 2940 2775
rect 1772 2723 1800 2735
rect 1680 2695 1800 2723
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
rect 208 14388 272 14452
rect 208 11299 272 11363
rect 1408 11058 1472 11122
rect 1708 9320 1772 9384
rect 508 9140 572 9204
rect 1708 6661 1772 6725
rect 208 5496 272 5560
rect 2008 3863 2072 3927
rect 2308 3563 2372 3627
rect 1108 3023 1172 3087
rect 1708 2723 1772 2787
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
rect 180 14452 300 14480
rect 180 14388 208 14452
rect 272 14388 300 14452
rect 180 11363 300 14388
rect 180 11299 208 11363
rect 272 11299 300 11363
rect 180 5560 300 11299
rect 1410 11150 1470 11550
rect 1380 11122 1500 11150
rect 1380 11058 1408 11122
rect 1472 11058 1500 11122
rect 1380 11030 1500 11058
rect 1680 9384 1800 9412
rect 1680 9320 1708 9384
rect 1772 9320 1800 9384
rect 1680 9292 1800 9320
rect 180 5496 208 5560
rect 272 5496 300 5560
rect 180 882 300 5496
rect 180 818 208 882
rect 272 818 300 882
rect 180 790 300 818
rect 480 9204 600 9232
rect 480 9140 508 9204
rect 572 9140 600 9204
rect 480 1899 600 9140
rect 1710 6753 1770 9292
rect 1680 6725 1800 6753
rect 1680 6661 1708 6725
rect 1772 6661 1800 6725
rect 1680 6633 1800 6661
rect 1080 3087 1200 3115
rect 1080 3023 1108 3087
rect 1172 3023 1200 3087
rect 1080 2995 1200 3023
rect 810 2258 870 2658
rect 780 2230 900 2258
rect 780 2166 808 2230
rect 872 2166 900 2230
rect 780 2138 900 2166
rect 480 1835 508 1899
rect 572 1835 600 1899
rect 480 312 600 1835
rect 1110 520 1170 2995
rect 1710 2815 1770 6633
rect 1980 3927 2100 3955
rect 1980 3863 2008 3927
rect 2072 3863 2100 3927
rect 1980 3835 2100 3863
rect 1680 2787 1800 2815
rect 1680 2723 1708 2787
rect 1772 2723 1800 2787
rect 1680 2695 1800 2723
rect 2010 1427 2070 3835
rect 2280 3627 2400 3655
rect 2280 3563 2308 3627
rect 2372 3563 2400 3627
rect 2280 3535 2400 3563
rect 1980 1399 2100 1427
rect 1980 1335 2008 1399
rect 2072 1335 2100 1399
rect 1980 1307 2100 1335
rect 2310 1244 2370 3535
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
transform -1 0 15224 0 1 2367
box -200 -560 12344 10251
use gain_stage  xg
timestamp 0
transform -1 0 4968 0 1 60
box -100 -60 2088 1347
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
flabel metal3 2610 930 2670 1050 0 FreeSans 480 0 0 0 out
port 5 nsew signal output
<< end >>
