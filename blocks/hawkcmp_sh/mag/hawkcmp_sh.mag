magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 16642 17919 19282 17939
rect 6990 17759 19282 17919
rect 6990 15119 19582 17759
rect 6990 10160 19552 15119
rect 5004 10051 19552 10160
rect 5004 8648 27304 10051
rect -1560 3221 27304 8648
rect -1560 -1620 28140 3221
rect -1560 -1880 17482 -1620
rect 18442 -1640 28140 -1620
<< psubdiff >>
rect 6264 8860 15784 8900
rect 6264 8857 6307 8860
rect 6341 8857 15707 8860
rect 15741 8857 15784 8860
rect 6264 8823 6304 8857
rect 15744 8823 15784 8857
rect 6264 -543 6307 8823
rect 6341 8780 15707 8823
rect 6341 -500 6384 8780
rect 15664 -500 15707 8780
rect 6341 -543 15707 -500
rect 15741 -543 15784 8823
rect 6264 -577 6304 -543
rect 15744 -577 15784 -543
rect 6264 -580 6307 -577
rect 6341 -580 15707 -577
rect 15741 -580 15784 -577
rect 6264 -620 15784 -580
<< psubdiffcont >>
rect 6307 8857 6341 8860
rect 15707 8857 15741 8860
rect 6304 8823 15744 8857
rect 6307 -543 6341 8823
rect 15707 -543 15741 8823
rect 6304 -577 15744 -543
rect 6307 -580 6341 -577
rect 15707 -580 15741 -577
<< locali >>
rect 6290 8874 6358 8880
rect 15690 8874 15758 8880
rect 6284 8860 15764 8874
rect 6284 8857 6307 8860
rect 6341 8857 15707 8860
rect 15741 8857 15764 8860
rect 6284 8823 6304 8857
rect 15744 8823 15764 8857
rect 6284 8806 6307 8823
rect 6290 -526 6307 8806
rect 6284 -543 6307 -526
rect 6341 8806 15707 8823
rect 6341 -526 6358 8806
rect 15690 -526 15707 8806
rect 6341 -543 15707 -526
rect 15741 8806 15764 8823
rect 15741 -526 15758 8806
rect 15741 -543 15764 -526
rect 6284 -577 6304 -543
rect 15744 -577 15764 -543
rect 6284 -580 6307 -577
rect 6341 -580 15707 -577
rect 15741 -580 15764 -577
rect 6284 -594 15764 -580
rect 6290 -600 6358 -594
rect 15690 -600 15758 -594
<< viali >>
rect 6307 8857 6341 8860
rect 15707 8857 15741 8860
rect 6304 8823 15744 8857
rect 6307 -543 6341 8823
rect 15707 -543 15741 8823
rect 6304 -577 15744 -543
rect 6307 -580 6341 -577
rect 15707 -580 15741 -577
<< metal1 >>
rect 6284 8860 15764 8880
rect 6284 8857 6307 8860
rect 6341 8857 15707 8860
rect 15741 8857 15764 8860
rect 6284 8823 6304 8857
rect 15744 8823 15764 8857
rect 6284 -543 6307 8823
rect 6341 8800 15707 8823
rect 6341 -520 6364 8800
rect 15684 -520 15707 8800
rect 6341 -534 15707 -520
rect 6341 -543 6418 -534
rect 6470 -543 7418 -534
rect 7470 -543 8418 -534
rect 8470 -543 9418 -534
rect 9470 -543 10418 -534
rect 10470 -543 11418 -534
rect 11470 -543 12418 -534
rect 12470 -543 13418 -534
rect 13470 -543 14418 -534
rect 14470 -543 15418 -534
rect 15470 -543 15618 -534
rect 15670 -543 15707 -534
rect 15741 -543 15764 8823
rect 6284 -577 6304 -543
rect 15744 -577 15764 -543
rect 6284 -580 6307 -577
rect 6341 -580 6418 -577
rect 6284 -586 6418 -580
rect 6470 -586 7418 -577
rect 7470 -586 8418 -577
rect 8470 -586 9418 -577
rect 9470 -586 10418 -577
rect 10470 -586 11418 -577
rect 11470 -586 12418 -577
rect 12470 -586 13418 -577
rect 13470 -586 14418 -577
rect 14470 -586 15418 -577
rect 15470 -586 15618 -577
rect 15670 -580 15707 -577
rect 15741 -580 15764 -577
rect 15670 -586 15764 -580
rect 6284 -600 15764 -586
<< via1 >>
rect 6418 -543 6470 -534
rect 7418 -543 7470 -534
rect 8418 -543 8470 -534
rect 9418 -543 9470 -534
rect 10418 -543 10470 -534
rect 11418 -543 11470 -534
rect 12418 -543 12470 -534
rect 13418 -543 13470 -534
rect 14418 -543 14470 -534
rect 15418 -543 15470 -534
rect 15618 -543 15670 -534
rect 6418 -577 6470 -543
rect 7418 -577 7470 -543
rect 8418 -577 8470 -543
rect 9418 -577 9470 -543
rect 10418 -577 10470 -543
rect 11418 -577 11470 -543
rect 12418 -577 12470 -543
rect 13418 -577 13470 -543
rect 14418 -577 14470 -543
rect 15418 -577 15470 -543
rect 15618 -577 15670 -543
rect 6418 -586 6470 -577
rect 7418 -586 7470 -577
rect 8418 -586 8470 -577
rect 9418 -586 9470 -577
rect 10418 -586 10470 -577
rect 11418 -586 11470 -577
rect 12418 -586 12470 -577
rect 13418 -586 13470 -577
rect 14418 -586 14470 -577
rect 15418 -586 15470 -577
rect 15618 -586 15670 -577
<< metal2 >>
rect 17902 16651 18022 16679
rect 17902 16639 17930 16651
rect 15544 16599 17930 16639
rect 17902 16587 17930 16599
rect 17994 16587 18022 16651
rect 17902 16559 18022 16587
rect 18202 16471 18322 16499
rect 18202 16459 18230 16471
rect 15544 16419 18230 16459
rect 18202 16407 18230 16419
rect 18294 16407 18322 16471
rect 18202 16379 18322 16407
rect 16402 15673 16522 15701
rect 16402 15661 16430 15673
rect 15544 15621 16430 15661
rect 16402 15609 16430 15621
rect 16494 15609 16522 15673
rect 16402 15581 16522 15609
rect 17302 15493 17422 15521
rect 17302 15481 17330 15493
rect 15544 15441 17330 15481
rect 17302 15429 17330 15441
rect 17394 15429 17422 15493
rect 17302 15401 17422 15429
rect 17602 15313 17722 15341
rect 17602 15301 17630 15313
rect 15544 15261 17630 15301
rect 17602 15249 17630 15261
rect 17694 15249 17722 15313
rect 17602 15221 17722 15249
rect 16102 15101 16222 15121
rect 15544 15093 16222 15101
rect 15544 15029 16130 15093
rect 16194 15029 16222 15093
rect 15544 15021 16222 15029
rect 16102 15001 16222 15021
rect 15802 13134 15922 13154
rect 15544 13126 15922 13134
rect 15544 13062 15830 13126
rect 15894 13062 15922 13126
rect 15544 13054 15922 13062
rect 15802 13034 15922 13054
rect 17002 12926 17122 12954
rect 17002 12914 17030 12926
rect 15544 12874 17030 12914
rect 17002 12862 17030 12874
rect 17094 12862 17122 12926
rect 17002 12834 17122 12862
rect 16702 11719 16822 11747
rect 16702 11707 16730 11719
rect 15544 11667 16730 11707
rect 16702 11655 16730 11667
rect 16794 11655 16822 11719
rect 16702 11627 16822 11655
rect 10098 10919 10218 10947
rect 10098 10855 10126 10919
rect 10190 10855 10218 10919
rect 10098 10827 10218 10855
rect 19102 7380 19222 7408
rect 19102 7368 19130 7380
rect 5848 7328 19130 7368
rect 19102 7316 19130 7328
rect 19194 7316 19222 7380
rect 19102 7288 19222 7316
rect 16702 5809 16822 5837
rect 16702 5745 16730 5809
rect 16794 5797 16822 5809
rect 16794 5757 19782 5797
rect 16794 5745 16822 5757
rect 16702 5717 16822 5745
rect 15802 5417 15922 5437
rect 15802 5409 19782 5417
rect 15802 5345 15830 5409
rect 15894 5345 19782 5409
rect 15802 5337 19782 5345
rect 15802 5317 15922 5337
rect 17002 3871 17122 3899
rect 17002 3807 17030 3871
rect 17094 3859 17122 3871
rect 17094 3819 19782 3859
rect 17094 3807 17122 3819
rect 17002 3779 17122 3807
rect 15584 3272 15704 3292
rect 15802 3272 15922 3292
rect 5848 3264 15922 3272
rect 5848 3200 15612 3264
rect 15676 3200 15830 3264
rect 15894 3200 15922 3264
rect 5848 3192 15922 3200
rect 15584 3172 15704 3192
rect 15802 3172 15922 3192
rect 18802 3084 18922 3112
rect 18802 3072 18830 3084
rect 5848 3032 18830 3072
rect 18802 3020 18830 3032
rect 18894 3020 18922 3084
rect 18802 2992 18922 3020
rect 16102 2461 16222 2481
rect 16102 2453 19782 2461
rect 16102 2389 16130 2453
rect 16194 2389 19782 2453
rect 16102 2381 19782 2389
rect 6116 2338 6236 2366
rect 16102 2361 16222 2381
rect 6116 2326 6144 2338
rect 5848 2286 6144 2326
rect 6116 2274 6144 2286
rect 6208 2274 6236 2338
rect 6116 2246 6236 2274
rect 16402 2158 16522 2186
rect 16402 2146 16430 2158
rect 5848 2106 16430 2146
rect 16402 2094 16430 2106
rect 16494 2094 16522 2158
rect 16402 2066 16522 2094
rect 19402 1933 19522 1961
rect 19402 1869 19430 1933
rect 19494 1921 19522 1933
rect 19494 1881 19782 1921
rect 19494 1869 19522 1881
rect 19402 1841 19522 1869
rect 19102 1613 19222 1641
rect 19102 1549 19130 1613
rect 19194 1601 19222 1613
rect 19194 1561 19782 1601
rect 19194 1549 19222 1561
rect 19102 1521 19222 1549
rect 18502 1453 18622 1481
rect 18502 1389 18530 1453
rect 18594 1441 18622 1453
rect 18594 1401 19782 1441
rect 18594 1389 18622 1401
rect 18502 1361 18622 1389
rect 18202 1293 18322 1321
rect 18202 1229 18230 1293
rect 18294 1281 18322 1293
rect 18294 1241 19782 1281
rect 18294 1229 18322 1241
rect 18202 1201 18322 1229
rect 17902 1133 18022 1161
rect 17902 1069 17930 1133
rect 17994 1121 18022 1133
rect 17994 1081 19782 1121
rect 17994 1069 18022 1081
rect 17902 1041 18022 1069
rect 18802 973 18922 1001
rect 18802 909 18830 973
rect 18894 961 18922 973
rect 18894 921 19782 961
rect 18894 909 18922 921
rect 18802 881 18922 909
rect 15802 761 15922 781
rect 15802 753 19782 761
rect 15802 689 15830 753
rect 15894 689 19782 753
rect 15802 681 19782 689
rect 15802 661 15922 681
rect 17902 618 18022 646
rect 17902 606 17930 618
rect 5848 566 17930 606
rect 17902 554 17930 566
rect 17994 554 18022 618
rect 17902 526 18022 554
rect 18502 438 18622 466
rect 18502 426 18530 438
rect 5848 386 18530 426
rect 18502 374 18530 386
rect 18594 374 18622 438
rect 18502 346 18622 374
rect 16102 -280 16222 -260
rect 16102 -288 19782 -280
rect 16102 -352 16130 -288
rect 16194 -352 19782 -288
rect 16102 -360 19782 -352
rect 16102 -380 16222 -360
rect 16102 -520 16222 -500
rect 5848 -528 16222 -520
rect 5848 -534 16130 -528
rect 5848 -586 6418 -534
rect 6470 -586 7418 -534
rect 7470 -586 8418 -534
rect 8470 -586 9418 -534
rect 9470 -586 10418 -534
rect 10470 -586 11418 -534
rect 11470 -586 12418 -534
rect 12470 -586 13418 -534
rect 13470 -586 14418 -534
rect 14470 -586 15418 -534
rect 15470 -586 15618 -534
rect 15670 -586 16130 -534
rect 5848 -592 16130 -586
rect 16194 -592 16222 -528
rect 5848 -600 16222 -592
rect 16102 -620 16222 -600
<< via2 >>
rect 17930 16587 17994 16651
rect 18230 16407 18294 16471
rect 16430 15609 16494 15673
rect 17330 15429 17394 15493
rect 17630 15249 17694 15313
rect 16130 15029 16194 15093
rect 15830 13062 15894 13126
rect 17030 12862 17094 12926
rect 16730 11655 16794 11719
rect 10126 10855 10190 10919
rect 19130 7316 19194 7380
rect 16730 5745 16794 5809
rect 15830 5345 15894 5409
rect 17030 3807 17094 3871
rect 15612 3200 15676 3264
rect 15830 3200 15894 3264
rect 18830 3020 18894 3084
rect 16130 2389 16194 2453
rect 6144 2274 6208 2338
rect 16430 2094 16494 2158
rect 19430 1869 19494 1933
rect 19130 1549 19194 1613
rect 18530 1389 18594 1453
rect 18230 1229 18294 1293
rect 17930 1069 17994 1133
rect 18830 909 18894 973
rect 15830 689 15894 753
rect 17930 554 17994 618
rect 18530 374 18594 438
rect 16130 -352 16194 -288
rect 16130 -592 16194 -528
<< metal3 >>
rect 17902 16651 18022 16679
rect 17902 16587 17930 16651
rect 17994 16587 18022 16651
rect 17902 16559 18022 16587
rect 16402 15673 16522 15701
rect 16402 15609 16430 15673
rect 16494 15609 16522 15673
rect 16402 15581 16522 15609
rect 16102 15093 16222 15121
rect 16102 15029 16130 15093
rect 16194 15029 16222 15093
rect 15802 13126 15922 13154
rect 15802 13062 15830 13126
rect 15894 13062 15922 13126
rect 10098 10919 10218 10947
rect 10098 10855 10126 10919
rect 10190 10855 10218 10919
rect 10098 10827 10218 10855
rect 6484 3264 15704 8680
rect 6484 3200 15612 3264
rect 15676 3200 15704 3264
rect 6116 2338 6236 2366
rect 6116 2274 6144 2338
rect 6208 2274 6236 2338
rect 6116 2246 6236 2274
rect 6484 -400 15704 3200
rect 15802 5409 15922 13062
rect 15802 5345 15830 5409
rect 15894 5345 15922 5409
rect 15802 3264 15922 5345
rect 15802 3200 15830 3264
rect 15894 3200 15922 3264
rect 15802 753 15922 3200
rect 15802 689 15830 753
rect 15894 689 15922 753
rect 15802 661 15922 689
rect 16102 2453 16222 15029
rect 16102 2389 16130 2453
rect 16194 2389 16222 2453
rect 16102 -288 16222 2389
rect 16432 2186 16492 15581
rect 17332 15521 17392 15921
rect 17302 15493 17422 15521
rect 17302 15429 17330 15493
rect 17394 15429 17422 15493
rect 17302 15401 17422 15429
rect 17632 15341 17692 15741
rect 17602 15313 17722 15341
rect 17602 15249 17630 15313
rect 17694 15249 17722 15313
rect 17602 15221 17722 15249
rect 17002 12926 17122 12954
rect 17002 12862 17030 12926
rect 17094 12862 17122 12926
rect 17002 12834 17122 12862
rect 16702 11719 16822 11747
rect 16702 11655 16730 11719
rect 16794 11655 16822 11719
rect 16702 11627 16822 11655
rect 16732 5837 16792 11627
rect 16702 5809 16822 5837
rect 16702 5745 16730 5809
rect 16794 5745 16822 5809
rect 16702 5717 16822 5745
rect 17032 3899 17092 12834
rect 17002 3871 17122 3899
rect 17002 3807 17030 3871
rect 17094 3807 17122 3871
rect 17002 3779 17122 3807
rect 16402 2158 16522 2186
rect 16402 2094 16430 2158
rect 16494 2094 16522 2158
rect 16402 2066 16522 2094
rect 17932 1161 17992 16559
rect 18202 16471 18322 16499
rect 18202 16407 18230 16471
rect 18294 16407 18322 16471
rect 18202 16379 18322 16407
rect 18232 1321 18292 16379
rect 19102 7380 19222 7408
rect 19102 7316 19130 7380
rect 19194 7316 19222 7380
rect 19102 7288 19222 7316
rect 18802 3084 18922 3112
rect 18802 3020 18830 3084
rect 18894 3020 18922 3084
rect 18802 2992 18922 3020
rect 18502 1453 18622 1481
rect 18502 1389 18530 1453
rect 18594 1389 18622 1453
rect 18502 1361 18622 1389
rect 18202 1293 18322 1321
rect 18202 1229 18230 1293
rect 18294 1229 18322 1293
rect 18202 1201 18322 1229
rect 17902 1133 18022 1161
rect 17902 1069 17930 1133
rect 17994 1069 18022 1133
rect 17902 1041 18022 1069
rect 17932 646 17992 1041
rect 17902 618 18022 646
rect 17902 554 17930 618
rect 17994 554 18022 618
rect 17902 526 18022 554
rect 18532 466 18592 1361
rect 18832 1001 18892 2992
rect 19132 1641 19192 7288
rect 19432 1961 19492 2361
rect 19402 1933 19522 1961
rect 19402 1869 19430 1933
rect 19494 1869 19522 1933
rect 19402 1841 19522 1869
rect 19102 1613 19222 1641
rect 19102 1549 19130 1613
rect 19194 1549 19222 1613
rect 19102 1521 19222 1549
rect 18802 973 18922 1001
rect 18802 909 18830 973
rect 18894 909 18922 973
rect 18802 881 18922 909
rect 18502 438 18622 466
rect 18502 374 18530 438
rect 18594 374 18622 438
rect 18502 346 18622 374
rect 16102 -352 16130 -288
rect 16194 -352 16222 -288
rect 16102 -528 16222 -352
rect 16102 -592 16130 -528
rect 16194 -592 16222 -528
rect 16102 -620 16222 -592
<< via3 >>
rect 10126 10855 10190 10919
rect 6144 2274 6208 2338
<< mimcap >>
rect 6524 8600 15524 8640
rect 6524 -320 6564 8600
rect 15484 -320 15524 8600
rect 6524 -360 15524 -320
<< mimcapcontact >>
rect 6564 -320 15484 8600
<< metal4 >>
rect 10058 10919 10258 10947
rect 10058 10855 10126 10919
rect 10190 10855 10258 10919
rect 10058 8601 10258 10855
rect 6563 8600 15485 8601
rect 6563 2406 6564 8600
rect 6116 2338 6564 2406
rect 6116 2274 6144 2338
rect 6208 2274 6564 2338
rect 6116 2206 6564 2274
rect 6563 -320 6564 2206
rect 15484 -320 15485 8600
rect 6563 -321 15485 -320
use sh_boot  xbt
timestamp 0
transform 1 0 0 0 1 0
box -300 -620 5928 7388
use sh_clkgen  xck
timestamp 0
transform -1 0 26680 0 1 -320
box -200 -60 6978 2281
use sh_mem  xmem
timestamp 0
transform 1 0 8690 0 1 9840
box -440 -640 6934 6819
use sh_reg  xreg
timestamp 0
transform -1 0 25844 0 1 2981
box -200 -620 6142 5810
<< labels >>
flabel metal4 6156 2286 6196 2326 0 FreeSans 160 0 0 0 g
flabel metal3 16432 15581 16492 15701 0 FreeSans 480 0 0 0 d
flabel metal3 18832 2992 18892 3112 0 FreeSans 480 0 0 0 s
flabel metal3 19132 7288 19192 7408 0 FreeSans 480 0 0 0 ad2
flabel metal3 18532 1361 18592 1481 0 FreeSans 480 0 0 0 bn
flabel metal3 17932 16559 17992 16679 0 FreeSans 480 0 0 0 b2n
flabel metal3 16732 11627 16792 11747 0 FreeSans 480 0 0 0 x
flabel metal3 17032 12834 17092 12954 0 FreeSans 480 0 0 0 c2
flabel metal3 18232 16379 18292 16499 0 FreeSans 480 0 0 0 b2
flabel metal3 15802 13034 15922 13154 0 FreeSans 480 0 0 0 vdd
port 1 nsew power bidirectional
flabel metal3 16102 15001 16222 15121 0 FreeSans 480 0 0 0 vss
port 2 nsew ground bidirectional
flabel metal3 17332 15801 17392 15921 0 FreeSans 480 0 0 0 in
port 3 nsew signal bidirectional
flabel metal3 17632 15621 17692 15741 0 FreeSans 480 0 0 0 out
port 4 nsew signal bidirectional
flabel metal3 19432 2241 19492 2361 0 FreeSans 480 0 0 0 clk
port 5 nsew signal input
<< properties >>
string hk_xch_ring 31.620000000000005 -2.8000000000000003 78.62 44.2
string hk_xch 32.620000000000005 -1.8000000000000003 77.62 43.2
<< end >>
