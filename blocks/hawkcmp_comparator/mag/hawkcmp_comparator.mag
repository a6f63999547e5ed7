magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -14682 19185 1260 22089
rect -14682 18253 1560 19185
rect 1920 18253 12548 19056
rect -14682 3905 12548 18253
rect -12764 1497 12548 3905
rect -12764 -1240 7804 1497
rect -12764 -1260 1860 -1240
rect 1920 -1260 7804 -1240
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
rect 180 14009 300 14029
rect 180 14001 3240 14009
rect 180 13937 208 14001
rect 272 13937 3240 14001
rect 180 13929 3240 13937
rect 180 13909 300 13929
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
rect 180 9873 300 9893
rect -60 9865 300 9873
rect -60 9801 208 9865
rect 272 9801 300 9865
rect -60 9793 300 9801
rect 180 9773 300 9793
rect 1980 9363 2100 9391
rect 1980 9299 2008 9363
rect 2072 9351 2100 9363
rect 2072 9311 3240 9351
rect 2072 9299 2100 9311
rect 1980 9271 2100 9299
rect 1080 9063 1200 9091
rect 1080 8999 1108 9063
rect 1172 9051 1200 9063
rect 1172 9011 3240 9051
rect 1172 8999 1200 9011
rect 1080 8971 1200 8999
rect 1380 8933 1500 8961
rect 1380 8921 1408 8933
rect -60 8881 1408 8921
rect 1380 8869 1408 8881
rect 1472 8869 1500 8933
rect 1380 8841 1500 8869
rect 780 7755 900 7783
rect 780 7743 808 7755
rect -60 7703 808 7743
rect 780 7691 808 7703
rect 872 7691 900 7755
rect 780 7663 900 7691
rect 2280 6565 2400 6593
rect 2280 6501 2308 6565
rect 2372 6553 2400 6565
rect 2372 6513 3240 6553
rect 2372 6501 2400 6513
rect 2280 6473 2400 6501
rect 2580 6265 2700 6293
rect 2580 6201 2608 6265
rect 2672 6253 2700 6265
rect 2672 6213 3240 6253
rect 2672 6201 2700 6213
rect 2580 6173 2700 6201
rect 1080 5657 1200 5685
rect 1080 5645 1108 5657
rect -60 5605 1108 5645
rect 1080 5593 1108 5605
rect 1172 5593 1200 5657
rect 1080 5565 1200 5593
rect 480 5485 600 5505
rect -60 5477 600 5485
rect -60 5413 508 5477
rect 572 5413 600 5477
rect -60 5405 600 5413
rect 480 5385 600 5405
rect 1380 4187 1500 4215
rect 1380 4123 1408 4187
rect 1472 4175 1500 4187
rect 1472 4135 3240 4175
rect 1472 4123 1500 4135
rect 1380 4095 1500 4123
rect 480 2857 600 2877
rect 480 2849 3240 2857
rect 480 2785 508 2849
rect 572 2785 3240 2849
rect 480 2777 3240 2785
rect 480 2757 600 2777
rect 180 2618 300 2638
rect -60 2610 300 2618
rect -60 2546 208 2610
rect 272 2546 300 2610
rect -60 2538 300 2546
rect 180 2518 300 2538
rect 2280 1849 2400 1877
rect 2280 1785 2308 1849
rect 2372 1837 2400 1849
rect 2372 1797 3240 1837
rect 2372 1785 2400 1797
rect 2280 1757 2400 1785
rect 2580 1666 2700 1694
rect 2580 1602 2608 1666
rect 2672 1654 2700 1666
rect 2672 1614 3240 1654
rect 2672 1602 2700 1614
rect 2580 1574 2700 1602
rect 180 1190 300 1210
rect 180 1182 3240 1190
rect 180 1118 208 1182
rect 272 1118 3240 1182
rect 180 1110 3240 1118
rect 180 1090 300 1110
rect 2880 922 3000 950
rect 2880 858 2908 922
rect 2972 910 3000 922
rect 2972 870 3240 910
rect 2972 858 3000 870
rect 2880 830 3000 858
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
rect 208 13937 272 14001
rect 2008 13625 2072 13689
rect 508 13445 572 13509
rect 208 9801 272 9865
rect 2008 9299 2072 9363
rect 1108 8999 1172 9063
rect 1408 8869 1472 8933
rect 808 7691 872 7755
rect 2308 6501 2372 6565
rect 2608 6201 2672 6265
rect 1108 5593 1172 5657
rect 508 5413 572 5477
rect 1408 4123 1472 4187
rect 508 2785 572 2849
rect 208 2546 272 2610
rect 2308 1785 2372 1849
rect 2608 1602 2672 1666
rect 208 1118 272 1182
rect 2908 858 2972 922
rect 1408 428 1472 492
rect 508 28 572 92
<< metal3 >>
rect 180 17897 300 17925
rect 180 17833 208 17897
rect 272 17833 300 17897
rect 180 14001 300 17833
rect 1380 16965 1500 16993
rect 1380 16901 1408 16965
rect 1472 16901 1500 16965
rect 1380 16873 1500 16901
rect 180 13937 208 14001
rect 272 13937 300 14001
rect 180 9865 300 13937
rect 180 9801 208 9865
rect 272 9801 300 9865
rect 180 2610 300 9801
rect 180 2546 208 2610
rect 272 2546 300 2610
rect 180 1182 300 2546
rect 180 1118 208 1182
rect 272 1118 300 1182
rect 180 1090 300 1118
rect 480 13509 600 13537
rect 480 13445 508 13509
rect 572 13445 600 13509
rect 480 5477 600 13445
rect 1080 9063 1200 9091
rect 1080 8999 1108 9063
rect 1172 8999 1200 9063
rect 1080 8971 1200 8999
rect 810 7783 870 8183
rect 780 7755 900 7783
rect 780 7691 808 7755
rect 872 7691 900 7755
rect 780 7663 900 7691
rect 1110 5685 1170 8971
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
rect 2010 9391 2070 13597
rect 1980 9363 2100 9391
rect 1980 9299 2008 9363
rect 2072 9299 2100 9363
rect 1980 9271 2100 9299
rect 1380 8933 1500 8961
rect 1380 8869 1408 8933
rect 1472 8869 1500 8933
rect 1380 8841 1500 8869
rect 1080 5657 1200 5685
rect 1080 5593 1108 5657
rect 1172 5593 1200 5657
rect 1080 5565 1200 5593
rect 480 5413 508 5477
rect 572 5413 600 5477
rect 480 2849 600 5413
rect 1410 4215 1470 8841
rect 2280 6565 2400 6593
rect 2280 6501 2308 6565
rect 2372 6501 2400 6565
rect 2280 6473 2400 6501
rect 1380 4187 1500 4215
rect 1380 4123 1408 4187
rect 1472 4123 1500 4187
rect 1380 4095 1500 4123
rect 480 2785 508 2849
rect 572 2785 600 2849
rect 480 92 600 2785
rect 1410 520 1470 4095
rect 2310 1877 2370 6473
rect 2580 6265 2700 6293
rect 2580 6201 2608 6265
rect 2672 6201 2700 6265
rect 2580 6173 2700 6201
rect 2280 1849 2400 1877
rect 2280 1785 2308 1849
rect 2372 1785 2400 1849
rect 2280 1757 2400 1785
rect 2610 1694 2670 6173
rect 2580 1666 2700 1694
rect 2580 1602 2608 1666
rect 2672 1602 2700 1666
rect 2580 1574 2700 1602
rect 2910 950 2970 1350
rect 2880 922 3000 950
rect 2880 858 2908 922
rect 2972 858 3000 922
rect 2880 830 3000 858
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
transform -1 0 11188 0 1 3317
box -100 -560 8008 14479
use gain_stage  xg
timestamp 0
transform -1 0 6306 0 1 60
box -238 -60 3126 1797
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
flabel metal3 2910 1230 2970 1350 0 FreeSans 480 0 0 0 out
port 5 nsew signal output
<< end >>
