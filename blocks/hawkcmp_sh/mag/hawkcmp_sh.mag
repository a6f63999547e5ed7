magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 16842 17739 19482 17759
rect 8390 17579 19482 17739
rect 8390 14939 19782 17579
rect 8390 13120 19752 14939
rect 8390 9980 27804 13120
rect 5204 9760 27804 9980
rect 5068 9008 27804 9760
rect -1560 6290 27804 9008
rect -1560 -914 28016 6290
rect -1560 -2060 17682 -914
rect 18942 -1100 28016 -914
<< psubdiff >>
rect 6464 8680 15984 8720
rect 6464 8677 6507 8680
rect 6541 8677 15907 8680
rect 15941 8677 15984 8680
rect 6464 8643 6504 8677
rect 15944 8643 15984 8677
rect 6464 -723 6507 8643
rect 6541 8600 15907 8643
rect 6541 -680 6584 8600
rect 15864 -680 15907 8600
rect 6541 -723 15907 -680
rect 15941 -723 15984 8643
rect 6464 -757 6504 -723
rect 15944 -757 15984 -723
rect 6464 -760 6507 -757
rect 6541 -760 15907 -757
rect 15941 -760 15984 -757
rect 6464 -800 15984 -760
<< psubdiffcont >>
rect 6507 8677 6541 8680
rect 15907 8677 15941 8680
rect 6504 8643 15944 8677
rect 6507 -723 6541 8643
rect 15907 -723 15941 8643
rect 6504 -757 15944 -723
rect 6507 -760 6541 -757
rect 15907 -760 15941 -757
<< locali >>
rect 6490 8694 6558 8700
rect 15890 8694 15958 8700
rect 6484 8680 15964 8694
rect 6484 8677 6507 8680
rect 6541 8677 15907 8680
rect 15941 8677 15964 8680
rect 6484 8643 6504 8677
rect 15944 8643 15964 8677
rect 6484 8626 6507 8643
rect 6490 -706 6507 8626
rect 6484 -723 6507 -706
rect 6541 8626 15907 8643
rect 6541 -706 6558 8626
rect 15890 -706 15907 8626
rect 6541 -723 15907 -706
rect 15941 8626 15964 8643
rect 15941 -706 15958 8626
rect 15941 -723 15964 -706
rect 6484 -757 6504 -723
rect 15944 -757 15964 -723
rect 6484 -760 6507 -757
rect 6541 -760 15907 -757
rect 15941 -760 15964 -757
rect 6484 -774 15964 -760
rect 6490 -780 6558 -774
rect 15890 -780 15958 -774
<< viali >>
rect 6507 8677 6541 8680
rect 15907 8677 15941 8680
rect 6504 8643 15944 8677
rect 6507 -723 6541 8643
rect 15907 -723 15941 8643
rect 6504 -757 15944 -723
rect 6507 -760 6541 -757
rect 15907 -760 15941 -757
<< metal1 >>
rect 6484 8680 15964 8700
rect 6484 8677 6507 8680
rect 6541 8677 15907 8680
rect 15941 8677 15964 8680
rect 6484 8643 6504 8677
rect 15944 8643 15964 8677
rect 6484 -723 6507 8643
rect 6541 8620 15907 8643
rect 6541 -700 6564 8620
rect 15884 -700 15907 8620
rect 6541 -714 15907 -700
rect 6541 -723 6618 -714
rect 6670 -723 7618 -714
rect 7670 -723 8618 -714
rect 8670 -723 9618 -714
rect 9670 -723 10618 -714
rect 10670 -723 11618 -714
rect 11670 -723 12618 -714
rect 12670 -723 13618 -714
rect 13670 -723 14618 -714
rect 14670 -723 15618 -714
rect 15670 -723 15818 -714
rect 15870 -723 15907 -714
rect 15941 -723 15964 8643
rect 6484 -757 6504 -723
rect 15944 -757 15964 -723
rect 6484 -760 6507 -757
rect 6541 -760 6618 -757
rect 6484 -766 6618 -760
rect 6670 -766 7618 -757
rect 7670 -766 8618 -757
rect 8670 -766 9618 -757
rect 9670 -766 10618 -757
rect 10670 -766 11618 -757
rect 11670 -766 12618 -757
rect 12670 -766 13618 -757
rect 13670 -766 14618 -757
rect 14670 -766 15618 -757
rect 15670 -766 15818 -757
rect 15870 -760 15907 -757
rect 15941 -760 15964 -757
rect 15870 -766 15964 -760
rect 6484 -780 15964 -766
<< via1 >>
rect 6618 -723 6670 -714
rect 7618 -723 7670 -714
rect 8618 -723 8670 -714
rect 9618 -723 9670 -714
rect 10618 -723 10670 -714
rect 11618 -723 11670 -714
rect 12618 -723 12670 -714
rect 13618 -723 13670 -714
rect 14618 -723 14670 -714
rect 15618 -723 15670 -714
rect 15818 -723 15870 -714
rect 6618 -757 6670 -723
rect 7618 -757 7670 -723
rect 8618 -757 8670 -723
rect 9618 -757 9670 -723
rect 10618 -757 10670 -723
rect 11618 -757 11670 -723
rect 12618 -757 12670 -723
rect 13618 -757 13670 -723
rect 14618 -757 14670 -723
rect 15618 -757 15670 -723
rect 15818 -757 15870 -723
rect 6618 -766 6670 -757
rect 7618 -766 7670 -757
rect 8618 -766 8670 -757
rect 9618 -766 9670 -757
rect 10618 -766 10670 -757
rect 11618 -766 11670 -757
rect 12618 -766 12670 -757
rect 13618 -766 13670 -757
rect 14618 -766 14670 -757
rect 15618 -766 15670 -757
rect 15818 -766 15870 -757
<< metal2 >>
rect 18102 16471 18222 16499
rect 18102 16459 18130 16471
rect 15744 16419 18130 16459
rect 18102 16407 18130 16419
rect 18194 16407 18222 16471
rect 18102 16379 18222 16407
rect 18402 16291 18522 16319
rect 18402 16279 18430 16291
rect 15744 16239 18430 16279
rect 18402 16227 18430 16239
rect 18494 16227 18522 16291
rect 18402 16199 18522 16227
rect 16602 15493 16722 15521
rect 16602 15481 16630 15493
rect 15744 15441 16630 15481
rect 16602 15429 16630 15441
rect 16694 15429 16722 15493
rect 16602 15401 16722 15429
rect 17502 15313 17622 15341
rect 17502 15301 17530 15313
rect 15744 15261 17530 15301
rect 17502 15249 17530 15261
rect 17594 15249 17622 15313
rect 17502 15221 17622 15249
rect 17802 15133 17922 15161
rect 17802 15121 17830 15133
rect 15744 15081 17830 15121
rect 17802 15069 17830 15081
rect 17894 15069 17922 15133
rect 17802 15041 17922 15069
rect 16302 14921 16422 14941
rect 15744 14913 16422 14921
rect 15744 14849 16330 14913
rect 16394 14849 16422 14913
rect 15744 14841 16422 14849
rect 16302 14821 16422 14841
rect 16002 12954 16122 12974
rect 15744 12946 16122 12954
rect 15744 12882 16030 12946
rect 16094 12882 16122 12946
rect 15744 12874 16122 12882
rect 16002 12854 16122 12874
rect 17202 12746 17322 12774
rect 17202 12734 17230 12746
rect 15744 12694 17230 12734
rect 17202 12682 17230 12694
rect 17294 12682 17322 12746
rect 17202 12654 17322 12682
rect 16902 11539 17022 11567
rect 16902 11527 16930 11539
rect 15744 11487 16930 11527
rect 16902 11475 16930 11487
rect 16994 11475 17022 11539
rect 16902 11447 17022 11475
rect 11498 10739 11618 10767
rect 11498 10675 11526 10739
rect 11590 10675 11618 10739
rect 11498 10647 11618 10675
rect 16902 8878 17022 8906
rect 16902 8814 16930 8878
rect 16994 8866 17022 8878
rect 16994 8826 20282 8866
rect 16994 8814 17022 8826
rect 16902 8786 17022 8814
rect 16002 8486 16122 8506
rect 16002 8478 20282 8486
rect 16002 8414 16030 8478
rect 16094 8414 20282 8478
rect 16002 8406 20282 8414
rect 16002 8386 16122 8406
rect 17202 6940 17322 6968
rect 17202 6876 17230 6940
rect 17294 6928 17322 6940
rect 17294 6888 20282 6928
rect 17294 6876 17322 6888
rect 17202 6848 17322 6876
rect 16302 5530 16422 5550
rect 16302 5522 20282 5530
rect 16302 5458 16330 5522
rect 16394 5458 20282 5522
rect 16302 5450 20282 5458
rect 16302 5430 16422 5450
rect 19902 5002 20022 5030
rect 19902 4938 19930 5002
rect 19994 4990 20022 5002
rect 19994 4950 20282 4990
rect 19994 4938 20022 4950
rect 19902 4910 20022 4938
rect 19302 4682 19422 4710
rect 19302 4618 19330 4682
rect 19394 4670 19422 4682
rect 19394 4630 20282 4670
rect 19394 4618 19422 4630
rect 19302 4590 19422 4618
rect 19602 4522 19722 4550
rect 19602 4458 19630 4522
rect 19694 4510 19722 4522
rect 19694 4470 20282 4510
rect 19694 4458 19722 4470
rect 19602 4430 19722 4458
rect 18702 4362 18822 4390
rect 18702 4298 18730 4362
rect 18794 4350 18822 4362
rect 18794 4310 20282 4350
rect 18794 4298 18822 4310
rect 18702 4270 18822 4298
rect 18402 4202 18522 4230
rect 18402 4138 18430 4202
rect 18494 4190 18522 4202
rect 18494 4150 20282 4190
rect 18494 4138 18522 4150
rect 18402 4110 18522 4138
rect 18102 4042 18222 4070
rect 18102 3978 18130 4042
rect 18194 4030 18222 4042
rect 18194 3990 20282 4030
rect 18194 3978 18222 3990
rect 18102 3950 18222 3978
rect 19002 3722 19122 3750
rect 19002 3658 19030 3722
rect 19094 3710 19122 3722
rect 19094 3670 20282 3710
rect 19094 3658 19122 3670
rect 15784 3632 15904 3652
rect 16002 3632 16122 3652
rect 6188 3624 16122 3632
rect 19002 3630 19122 3658
rect 6188 3560 15812 3624
rect 15876 3560 16030 3624
rect 16094 3560 16122 3624
rect 6188 3552 16122 3560
rect 15784 3532 15904 3552
rect 16002 3532 16122 3552
rect 19602 3444 19722 3472
rect 19602 3432 19630 3444
rect 6188 3392 19630 3432
rect 19602 3380 19630 3392
rect 19694 3380 19722 3444
rect 19602 3352 19722 3380
rect 19002 3264 19122 3292
rect 19002 3252 19030 3264
rect 6188 3212 19030 3252
rect 19002 3200 19030 3212
rect 19094 3200 19122 3264
rect 19002 3172 19122 3200
rect 16002 3101 16122 3121
rect 16002 3093 20282 3101
rect 16002 3029 16030 3093
rect 16094 3029 20282 3093
rect 16002 3021 20282 3029
rect 16002 3001 16122 3021
rect 6268 2718 6448 2746
rect 6268 2654 6356 2718
rect 6420 2654 6448 2718
rect 6268 2626 6448 2654
rect 6268 2586 6436 2626
rect 6316 2518 6436 2546
rect 6316 2506 6344 2518
rect 6188 2466 6344 2506
rect 6316 2454 6344 2466
rect 6408 2454 6436 2518
rect 6316 2426 6436 2454
rect 16602 2338 16722 2366
rect 16602 2326 16630 2338
rect 6188 2286 16630 2326
rect 16602 2274 16630 2286
rect 16694 2274 16722 2338
rect 16602 2246 16722 2274
rect 16302 952 16422 972
rect 16302 944 20282 952
rect 16302 880 16330 944
rect 16394 880 20282 944
rect 16302 872 20282 880
rect 16302 852 16422 872
rect 18102 798 18222 826
rect 18102 786 18130 798
rect 6188 746 18130 786
rect 18102 734 18130 746
rect 18194 734 18222 798
rect 18102 706 18222 734
rect 19302 618 19422 646
rect 19302 606 19330 618
rect 6188 566 19330 606
rect 19302 554 19330 566
rect 19394 554 19422 618
rect 19302 526 19422 554
rect 18702 438 18822 466
rect 18702 426 18730 438
rect 6188 386 18730 426
rect 18702 374 18730 386
rect 18794 374 18822 438
rect 18702 346 18822 374
rect 16302 -700 16422 -680
rect 6188 -708 16422 -700
rect 6188 -714 16330 -708
rect 6188 -766 6618 -714
rect 6670 -766 7618 -714
rect 7670 -766 8618 -714
rect 8670 -766 9618 -714
rect 9670 -766 10618 -714
rect 10670 -766 11618 -714
rect 11670 -766 12618 -714
rect 12670 -766 13618 -714
rect 13670 -766 14618 -714
rect 14670 -766 15618 -714
rect 15670 -766 15818 -714
rect 15870 -766 16330 -714
rect 6188 -772 16330 -766
rect 16394 -772 16422 -708
rect 6188 -780 16422 -772
rect 16302 -800 16422 -780
<< via2 >>
rect 18130 16407 18194 16471
rect 18430 16227 18494 16291
rect 16630 15429 16694 15493
rect 17530 15249 17594 15313
rect 17830 15069 17894 15133
rect 16330 14849 16394 14913
rect 16030 12882 16094 12946
rect 17230 12682 17294 12746
rect 16930 11475 16994 11539
rect 11526 10675 11590 10739
rect 16930 8814 16994 8878
rect 16030 8414 16094 8478
rect 17230 6876 17294 6940
rect 16330 5458 16394 5522
rect 19930 4938 19994 5002
rect 19330 4618 19394 4682
rect 19630 4458 19694 4522
rect 18730 4298 18794 4362
rect 18430 4138 18494 4202
rect 18130 3978 18194 4042
rect 19030 3658 19094 3722
rect 15812 3560 15876 3624
rect 16030 3560 16094 3624
rect 19630 3380 19694 3444
rect 19030 3200 19094 3264
rect 16030 3029 16094 3093
rect 6356 2654 6420 2718
rect 6344 2454 6408 2518
rect 16630 2274 16694 2338
rect 16330 880 16394 944
rect 18130 734 18194 798
rect 19330 554 19394 618
rect 18730 374 18794 438
rect 16330 -772 16394 -708
<< metal3 >>
rect 18102 16471 18222 16499
rect 18102 16407 18130 16471
rect 18194 16407 18222 16471
rect 18102 16379 18222 16407
rect 16602 15493 16722 15521
rect 16602 15429 16630 15493
rect 16694 15429 16722 15493
rect 16602 15401 16722 15429
rect 16302 14913 16422 14941
rect 16302 14849 16330 14913
rect 16394 14849 16422 14913
rect 16002 12946 16122 12974
rect 16002 12882 16030 12946
rect 16094 12882 16122 12946
rect 11498 10739 11618 10767
rect 11498 10675 11526 10739
rect 11590 10675 11618 10739
rect 11498 10647 11618 10675
rect 6328 3624 15904 8500
rect 6328 3560 15812 3624
rect 15876 3560 15904 3624
rect 6328 2718 15904 3560
rect 16002 8478 16122 12882
rect 16002 8414 16030 8478
rect 16094 8414 16122 8478
rect 16002 3624 16122 8414
rect 16002 3560 16030 3624
rect 16094 3560 16122 3624
rect 16002 3093 16122 3560
rect 16002 3029 16030 3093
rect 16094 3029 16122 3093
rect 16002 3001 16122 3029
rect 16302 5522 16422 14849
rect 16302 5458 16330 5522
rect 16394 5458 16422 5522
rect 6328 2654 6356 2718
rect 6420 2654 15904 2718
rect 6328 2630 15904 2654
rect 6328 2626 6448 2630
rect 6316 2518 6436 2546
rect 6316 2454 6344 2518
rect 6408 2454 6436 2518
rect 6316 2426 6436 2454
rect 6684 2342 15904 2630
rect 6328 -580 15904 2342
rect 16302 944 16422 5458
rect 16632 2366 16692 15401
rect 17532 15341 17592 15741
rect 17502 15313 17622 15341
rect 17502 15249 17530 15313
rect 17594 15249 17622 15313
rect 17502 15221 17622 15249
rect 17832 15161 17892 15561
rect 17802 15133 17922 15161
rect 17802 15069 17830 15133
rect 17894 15069 17922 15133
rect 17802 15041 17922 15069
rect 17202 12746 17322 12774
rect 17202 12682 17230 12746
rect 17294 12682 17322 12746
rect 17202 12654 17322 12682
rect 16902 11539 17022 11567
rect 16902 11475 16930 11539
rect 16994 11475 17022 11539
rect 16902 11447 17022 11475
rect 16932 8906 16992 11447
rect 16902 8878 17022 8906
rect 16902 8814 16930 8878
rect 16994 8814 17022 8878
rect 16902 8786 17022 8814
rect 17232 6968 17292 12654
rect 17202 6940 17322 6968
rect 17202 6876 17230 6940
rect 17294 6876 17322 6940
rect 17202 6848 17322 6876
rect 18132 4070 18192 16379
rect 18402 16291 18522 16319
rect 18402 16227 18430 16291
rect 18494 16227 18522 16291
rect 18402 16199 18522 16227
rect 18432 4230 18492 16199
rect 19932 5030 19992 5430
rect 19902 5002 20022 5030
rect 19902 4938 19930 5002
rect 19994 4938 20022 5002
rect 19902 4910 20022 4938
rect 19302 4682 19422 4710
rect 19302 4618 19330 4682
rect 19394 4618 19422 4682
rect 19302 4590 19422 4618
rect 18702 4362 18822 4390
rect 18702 4298 18730 4362
rect 18794 4298 18822 4362
rect 18702 4270 18822 4298
rect 18402 4202 18522 4230
rect 18402 4138 18430 4202
rect 18494 4138 18522 4202
rect 18402 4110 18522 4138
rect 18102 4042 18222 4070
rect 18102 3978 18130 4042
rect 18194 3978 18222 4042
rect 18102 3950 18222 3978
rect 16602 2338 16722 2366
rect 16602 2274 16630 2338
rect 16694 2274 16722 2338
rect 16602 2246 16722 2274
rect 16302 880 16330 944
rect 16394 880 16422 944
rect 16302 -708 16422 880
rect 18132 826 18192 3950
rect 18102 798 18222 826
rect 18102 734 18130 798
rect 18194 734 18222 798
rect 18102 706 18222 734
rect 18732 466 18792 4270
rect 19002 3722 19122 3750
rect 19002 3658 19030 3722
rect 19094 3658 19122 3722
rect 19002 3630 19122 3658
rect 19032 3292 19092 3630
rect 19002 3264 19122 3292
rect 19002 3200 19030 3264
rect 19094 3200 19122 3264
rect 19002 3172 19122 3200
rect 19332 646 19392 4590
rect 19602 4522 19722 4550
rect 19602 4458 19630 4522
rect 19694 4458 19722 4522
rect 19602 4430 19722 4458
rect 19632 3472 19692 4430
rect 19602 3444 19722 3472
rect 19602 3380 19630 3444
rect 19694 3380 19722 3444
rect 19602 3352 19722 3380
rect 19302 618 19422 646
rect 19302 554 19330 618
rect 19394 554 19422 618
rect 19302 526 19422 554
rect 18702 438 18822 466
rect 18702 374 18730 438
rect 18794 374 18822 438
rect 18702 346 18822 374
rect 16302 -772 16330 -708
rect 16394 -772 16422 -708
rect 16302 -800 16422 -772
<< via3 >>
rect 11526 10675 11590 10739
rect 6344 2454 6408 2518
<< mimcap >>
rect 6724 8420 15724 8460
rect 6724 -500 6764 8420
rect 15684 -500 15724 8420
rect 6724 -540 15724 -500
<< mimcapcontact >>
rect 6764 -500 15684 8420
<< metal4 >>
rect 11458 10739 11658 10767
rect 11458 10675 11526 10739
rect 11590 10675 11658 10739
rect 11458 8421 11658 10675
rect 6763 8420 15685 8421
rect 6763 2586 6764 8420
rect 6316 2518 6764 2586
rect 6316 2454 6344 2518
rect 6408 2454 6764 2518
rect 6316 2386 6764 2454
rect 6763 -500 6764 2386
rect 15684 -500 15685 8420
rect 6763 -501 15685 -500
use sh_boot  xbt
timestamp 0
transform 1 0 0 0 1 0
box -300 -800 6268 7748
use sh_clkgen  xck
timestamp 0
transform -1 0 26556 0 1 912
box -200 -752 6354 4118
use sh_mem  xmem
timestamp 0
transform 1 0 10090 0 1 9660
box -440 -640 5734 6819
use sh_reg  xreg
timestamp 0
transform -1 0 26344 0 1 6050
box -200 -620 6142 5810
<< labels >>
flabel metal4 6356 2466 6396 2506 0 FreeSans 160 0 0 0 g
flabel metal3 16632 15401 16692 15521 0 FreeSans 480 0 0 0 d
flabel metal3 19032 3630 19092 3750 0 FreeSans 480 0 0 0 s
flabel metal3 19332 4590 19392 4710 0 FreeSans 480 0 0 0 ad1
flabel metal3 19632 4430 19692 4550 0 FreeSans 480 0 0 0 ad2
flabel metal3 18732 4270 18792 4390 0 FreeSans 480 0 0 0 bn
flabel metal3 18132 16379 18192 16499 0 FreeSans 480 0 0 0 b2n
flabel metal3 16932 11447 16992 11567 0 FreeSans 480 0 0 0 x
flabel metal3 17232 12654 17292 12774 0 FreeSans 480 0 0 0 c2
flabel metal3 18432 16199 18492 16319 0 FreeSans 480 0 0 0 b2
flabel metal3 16002 12854 16122 12974 0 FreeSans 480 0 0 0 vdd
port 1 nsew power bidirectional
flabel metal3 16302 14821 16422 14941 0 FreeSans 480 0 0 0 vss
port 2 nsew ground bidirectional
flabel metal3 17532 15621 17592 15741 0 FreeSans 480 0 0 0 in
port 3 nsew signal bidirectional
flabel metal3 17832 15441 17892 15561 0 FreeSans 480 0 0 0 out
port 4 nsew signal bidirectional
flabel metal3 19932 5310 19992 5430 0 FreeSans 480 0 0 0 clk
port 5 nsew signal input
<< properties >>
string hk_xch_ring 32.620000000000005 -3.7 79.62 43.3
string hk_xch 33.620000000000005 -2.7 78.62 42.3
<< end >>
