magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -14682 19185 1260 22089
rect -14682 18253 1560 19185
rect -14682 17475 2760 18253
rect -14682 17075 3030 17475
rect -14682 15746 3060 17075
rect -14682 3905 11396 15746
rect -12764 647 11396 3905
rect -12764 -1240 6928 647
rect -12764 -1260 1860 -1240
rect 1920 -1260 6928 -1240
<< metal2 >>
rect 180 17905 300 17925
rect -60 17897 300 17905
rect -60 17833 208 17897
rect 272 17833 300 17897
rect -60 17825 300 17833
rect 180 17805 300 17825
rect 1380 16965 1500 16993
rect 1380 16953 1408 16965
rect -60 16913 1408 16953
rect 1380 16901 1408 16913
rect 1472 16901 1500 16965
rect 1380 16873 1500 16901
rect 1680 15787 1800 15815
rect 1680 15775 1708 15787
rect -60 15735 1708 15775
rect 1680 15723 1708 15735
rect 1772 15723 1800 15787
rect 1680 15695 1800 15723
rect 1980 13689 2100 13717
rect 1980 13677 2008 13689
rect -60 13637 2008 13677
rect 1980 13625 2008 13637
rect 2072 13625 2100 13689
rect 1980 13597 2100 13625
rect 480 13517 600 13537
rect -60 13509 600 13517
rect -60 13445 508 13509
rect 572 13445 600 13509
rect -60 13437 600 13445
rect 480 13417 600 13437
rect 180 13159 300 13179
rect 180 13151 3240 13159
rect 180 13087 208 13151
rect 272 13087 3240 13151
rect 180 13079 3240 13087
rect 180 13059 300 13079
rect 180 9873 300 9893
rect -60 9865 300 9873
rect -60 9801 208 9865
rect 272 9801 300 9865
rect -60 9793 300 9801
rect 180 9773 300 9793
rect 1380 8933 1500 8961
rect 1380 8921 1408 8933
rect -60 8881 1408 8921
rect 1380 8869 1408 8881
rect 1472 8869 1500 8933
rect 1380 8841 1500 8869
rect 1980 8513 2100 8541
rect 1980 8449 2008 8513
rect 2072 8501 2100 8513
rect 2072 8461 3240 8501
rect 2072 8449 2100 8461
rect 1980 8421 2100 8449
rect 1080 8213 1200 8241
rect 1080 8149 1108 8213
rect 1172 8201 1200 8213
rect 1172 8161 3240 8201
rect 1172 8149 1200 8161
rect 1080 8121 1200 8149
rect 780 7755 900 7783
rect 780 7743 808 7755
rect -60 7703 808 7743
rect 780 7691 808 7703
rect 872 7691 900 7755
rect 780 7663 900 7691
rect 2280 5715 2400 5743
rect 1080 5657 1200 5685
rect 1080 5645 1108 5657
rect -60 5605 1108 5645
rect 1080 5593 1108 5605
rect 1172 5593 1200 5657
rect 2280 5651 2308 5715
rect 2372 5703 2400 5715
rect 2372 5663 3240 5703
rect 2372 5651 2400 5663
rect 2280 5623 2400 5651
rect 1080 5565 1200 5593
rect 480 5485 600 5505
rect -60 5477 600 5485
rect -60 5413 508 5477
rect 572 5413 600 5477
rect -60 5405 600 5413
rect 480 5385 600 5405
rect 2580 5415 2700 5443
rect 2580 5351 2608 5415
rect 2672 5403 2700 5415
rect 2672 5363 3240 5403
rect 2672 5351 2700 5363
rect 2580 5323 2700 5351
rect 1380 3337 1500 3365
rect 1380 3273 1408 3337
rect 1472 3325 1500 3337
rect 1472 3285 3240 3325
rect 1472 3273 1500 3285
rect 1380 3245 1500 3273
rect 180 2618 300 2638
rect -60 2610 300 2618
rect -60 2546 208 2610
rect 272 2546 300 2610
rect -60 2538 300 2546
rect 180 2518 300 2538
rect 480 2007 600 2027
rect 480 1999 3240 2007
rect 480 1935 508 1999
rect 572 1935 3240 1999
rect 480 1927 3240 1935
rect 480 1907 600 1927
rect 2280 1499 2400 1527
rect 2280 1435 2308 1499
rect 2372 1487 2400 1499
rect 2372 1447 3240 1487
rect 2372 1435 2400 1447
rect 2280 1407 2400 1435
rect 2580 1316 2700 1344
rect 2580 1252 2608 1316
rect 2672 1304 2700 1316
rect 2672 1264 3240 1304
rect 2672 1252 2700 1264
rect 2580 1224 2700 1252
rect 180 990 300 1010
rect 180 982 3240 990
rect 180 918 208 982
rect 272 918 3240 982
rect 180 910 3240 918
rect 180 890 300 910
rect 2880 722 3000 750
rect 2880 658 2908 722
rect 2972 710 3000 722
rect 2972 670 3240 710
rect 2972 658 3000 670
rect 2880 630 3000 658
rect 1380 492 1500 520
rect 1380 480 1408 492
rect -60 440 1408 480
rect 1380 428 1408 440
rect 1472 428 1500 492
rect 1380 400 1500 428
rect 480 100 600 120
rect -60 92 3240 100
rect -60 28 508 92
rect 572 28 3240 92
rect -60 20 3240 28
rect 480 0 600 20
<< via2 >>
rect 208 17833 272 17897
rect 1408 16901 1472 16965
rect 1708 15723 1772 15787
rect 2008 13625 2072 13689
rect 508 13445 572 13509
rect 208 13087 272 13151
rect 208 9801 272 9865
rect 1408 8869 1472 8933
rect 2008 8449 2072 8513
rect 1108 8149 1172 8213
rect 808 7691 872 7755
rect 1108 5593 1172 5657
rect 2308 5651 2372 5715
rect 508 5413 572 5477
rect 2608 5351 2672 5415
rect 1408 3273 1472 3337
rect 208 2546 272 2610
rect 508 1935 572 1999
rect 2308 1435 2372 1499
rect 2608 1252 2672 1316
rect 208 918 272 982
rect 2908 658 2972 722
rect 1408 428 1472 492
rect 508 28 572 92
<< metal3 >>
rect 180 17897 300 17925
rect 180 17833 208 17897
rect 272 17833 300 17897
rect 180 13151 300 17833
rect 1380 16965 1500 16993
rect 1380 16901 1408 16965
rect 1472 16901 1500 16965
rect 1380 16873 1500 16901
rect 180 13087 208 13151
rect 272 13087 300 13151
rect 180 9865 300 13087
rect 180 9801 208 9865
rect 272 9801 300 9865
rect 180 2610 300 9801
rect 180 2546 208 2610
rect 272 2546 300 2610
rect 180 982 300 2546
rect 180 918 208 982
rect 272 918 300 982
rect 180 890 300 918
rect 480 13509 600 13537
rect 480 13445 508 13509
rect 572 13445 600 13509
rect 480 5477 600 13445
rect 1410 8961 1470 16873
rect 1710 15815 1770 16215
rect 1680 15787 1800 15815
rect 1680 15723 1708 15787
rect 1772 15723 1800 15787
rect 1680 15695 1800 15723
rect 1980 13689 2100 13717
rect 1980 13625 2008 13689
rect 2072 13625 2100 13689
rect 1980 13597 2100 13625
rect 1380 8933 1500 8961
rect 1380 8869 1408 8933
rect 1472 8869 1500 8933
rect 1380 8841 1500 8869
rect 1080 8213 1200 8241
rect 810 7783 870 8183
rect 1080 8149 1108 8213
rect 1172 8149 1200 8213
rect 1080 8121 1200 8149
rect 780 7755 900 7783
rect 780 7691 808 7755
rect 872 7691 900 7755
rect 780 7663 900 7691
rect 1110 5685 1170 8121
rect 1080 5657 1200 5685
rect 1080 5593 1108 5657
rect 1172 5593 1200 5657
rect 1080 5565 1200 5593
rect 480 5413 508 5477
rect 572 5413 600 5477
rect 480 1999 600 5413
rect 1410 3365 1470 8841
rect 2010 8541 2070 13597
rect 1980 8513 2100 8541
rect 1980 8449 2008 8513
rect 2072 8449 2100 8513
rect 1980 8421 2100 8449
rect 2280 5715 2400 5743
rect 2280 5651 2308 5715
rect 2372 5651 2400 5715
rect 2280 5623 2400 5651
rect 1380 3337 1500 3365
rect 1380 3273 1408 3337
rect 1472 3273 1500 3337
rect 1380 3245 1500 3273
rect 480 1935 508 1999
rect 572 1935 600 1999
rect 480 92 600 1935
rect 1410 520 1470 3245
rect 2310 1527 2370 5623
rect 2580 5415 2700 5443
rect 2580 5351 2608 5415
rect 2672 5351 2700 5415
rect 2580 5323 2700 5351
rect 2280 1499 2400 1527
rect 2280 1435 2308 1499
rect 2372 1435 2400 1499
rect 2280 1407 2400 1435
rect 2610 1344 2670 5323
rect 2580 1316 2700 1344
rect 2580 1252 2608 1316
rect 2672 1252 2700 1316
rect 2580 1224 2700 1252
rect 2910 750 2970 1150
rect 2880 722 3000 750
rect 2880 658 2908 722
rect 2972 658 3000 722
rect 2880 630 3000 658
rect 1380 492 1500 520
rect 1380 428 1408 492
rect 1472 428 1500 492
rect 1380 400 1500 428
rect 480 28 508 92
rect 572 28 600 92
rect 480 0 600 28
use bias  xb
timestamp 0
transform 1 0 -9504 0 1 980
box -2000 -980 9504 3785
use diff_stage  xd
timestamp 0
transform -1 0 10036 0 1 2467
box -100 -560 6856 12019
use gain_stage  xg
timestamp 0
transform -1 0 5568 0 1 60
box -100 -60 2388 1447
use wilson_in  xw1
timestamp 0
transform 1 0 -12816 0 1 5965
box -606 -800 12816 6832
use wilson_in  xw2
timestamp 0
transform 1 0 -12816 0 1 13997
box -606 -800 12816 6832
<< labels >>
flabel metal3 180 17805 300 17925 0 FreeSans 480 0 0 0 vdd
port 1 nsew power bidirectional
flabel metal3 480 13417 600 13537 0 FreeSans 480 0 0 0 vss
port 2 nsew ground bidirectional
flabel metal3 810 8063 870 8183 0 FreeSans 480 0 0 0 i1
port 3 nsew signal input
flabel metal3 1710 16095 1770 16215 0 FreeSans 480 0 0 0 i2
port 4 nsew signal input
flabel metal3 2910 1030 2970 1150 0 FreeSans 480 0 0 0 out
port 5 nsew signal output
<< end >>
