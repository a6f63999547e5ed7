magic
tech sky130A
magscale 1 2
timestamp 1797389277
<< checkpaint >>
rect -1360 5916 7508 6103
rect -1460 2416 7508 5916
rect -1360 -1680 7508 2416
rect -1320 -1700 6428 -1680
<< nwell >>
rect -200 3676 972 4656
<< psubdiff >>
rect -60 1255 4480 1298
rect -60 1221 -20 1255
rect 4440 1221 4480 1255
rect -60 1178 4480 1221
rect -60 -363 5168 -320
rect -60 -397 -20 -363
rect 5128 -397 5168 -363
rect -60 -440 5168 -397
<< nsubdiff >>
rect -60 3813 832 3856
rect -60 3779 -20 3813
rect 792 3779 832 3813
rect -60 3736 832 3779
<< psubdiffcont >>
rect -20 1221 4440 1255
rect -20 -397 5128 -363
<< nsubdiffcont >>
rect -20 3779 792 3813
<< poly >>
rect 58 1952 258 3004
rect 4162 1952 4362 3004
<< locali >>
rect -40 3813 812 3830
rect -40 3779 -20 3813
rect 792 3779 812 3813
rect -40 3762 812 3779
rect -40 1255 4460 1272
rect -40 1221 -20 1255
rect 4440 1221 4460 1255
rect -40 1204 4460 1221
rect -40 -363 5148 -346
rect -40 -397 -20 -363
rect 5128 -397 5148 -363
rect -40 -414 5148 -397
<< viali >>
rect -20 3779 792 3813
rect -20 1221 4440 1255
rect -20 -397 5128 -363
<< metal1 >>
rect 118 4829 198 4843
rect 118 4803 132 4829
rect 62 4777 132 4803
rect 184 4803 198 4829
rect 574 4829 654 4843
rect 574 4803 588 4829
rect 184 4777 254 4803
rect 62 4633 254 4777
rect 518 4777 588 4803
rect 640 4803 654 4829
rect 5908 4829 5988 4843
rect 640 4777 710 4803
rect 518 4633 710 4777
rect 5908 4777 5922 4829
rect 5974 4777 5988 4829
rect 6 3836 52 4356
rect 264 4236 310 4356
rect 264 4222 344 4236
rect 264 4170 278 4222
rect 330 4170 344 4222
rect 264 4156 344 4170
rect 462 3836 508 4356
rect 720 4056 766 4356
rect 5708 4222 5788 4236
rect 5708 4170 5722 4222
rect 5774 4170 5788 4222
rect 720 4042 800 4056
rect 720 3990 734 4042
rect 786 3990 800 4042
rect 720 3976 800 3990
rect -40 3822 812 3836
rect -40 3813 20 3822
rect 260 3813 812 3822
rect -40 3779 -20 3813
rect 792 3779 812 3813
rect -40 3770 20 3779
rect 260 3770 812 3779
rect -40 3756 812 3770
rect 1030 3422 1110 3436
rect 1030 3396 1044 3422
rect 974 3370 1044 3396
rect 1096 3396 1110 3422
rect 1486 3422 1566 3436
rect 1486 3396 1500 3422
rect 1096 3370 1166 3396
rect 574 3242 654 3256
rect 574 3216 588 3242
rect 518 3190 588 3216
rect 640 3216 654 3242
rect 640 3190 710 3216
rect 518 3046 710 3190
rect 974 3046 1166 3370
rect 1430 3370 1500 3396
rect 1552 3396 1566 3422
rect 2398 3422 2478 3436
rect 2398 3396 2412 3422
rect 1552 3370 1622 3396
rect 1430 3046 1622 3370
rect 2342 3370 2412 3396
rect 2464 3396 2478 3422
rect 3766 3422 3846 3436
rect 3766 3396 3780 3422
rect 2464 3370 2534 3396
rect 1942 3242 2022 3256
rect 1942 3216 1956 3242
rect 1886 3190 1956 3216
rect 2008 3216 2022 3242
rect 2008 3190 2078 3216
rect 1886 3046 2078 3190
rect 2342 3046 2534 3370
rect 3710 3370 3780 3396
rect 3832 3396 3846 3422
rect 3832 3370 3902 3396
rect 2854 3242 2934 3256
rect 2854 3216 2868 3242
rect 2798 3190 2868 3216
rect 2920 3216 2934 3242
rect 3310 3242 3390 3256
rect 3310 3216 3324 3242
rect 2920 3190 2990 3216
rect 2798 3046 2990 3190
rect 3254 3190 3324 3216
rect 3376 3216 3390 3242
rect 3376 3190 3446 3216
rect 3254 3046 3446 3190
rect 3710 3046 3902 3370
rect 462 1498 508 1978
rect 720 1858 766 1978
rect 720 1844 800 1858
rect 720 1792 734 1844
rect 786 1792 800 1844
rect 720 1778 800 1792
rect 918 1498 964 1978
rect 1176 1678 1222 1978
rect 1176 1664 1256 1678
rect 1176 1612 1190 1664
rect 1242 1612 1256 1664
rect 1176 1598 1256 1612
rect 1374 1498 1420 1978
rect 1632 1678 1678 1978
rect 1632 1664 1712 1678
rect 1632 1612 1646 1664
rect 1698 1612 1712 1664
rect 1632 1598 1712 1612
rect 1830 1498 1876 1978
rect 2088 1858 2134 1978
rect 2088 1844 2168 1858
rect 2088 1792 2102 1844
rect 2154 1792 2168 1844
rect 2088 1778 2168 1792
rect 2286 1498 2332 1978
rect 2544 1678 2590 1978
rect 2544 1664 2624 1678
rect 2544 1612 2558 1664
rect 2610 1612 2624 1664
rect 2544 1598 2624 1612
rect 2742 1498 2788 1978
rect 3000 1858 3046 1978
rect 3000 1844 3080 1858
rect 3000 1792 3014 1844
rect 3066 1792 3080 1844
rect 3000 1778 3080 1792
rect 3198 1498 3244 1978
rect 3456 1858 3502 1978
rect 3456 1844 3536 1858
rect 3456 1792 3470 1844
rect 3522 1792 3536 1844
rect 3456 1778 3536 1792
rect 3654 1498 3700 1978
rect 3912 1678 3958 1978
rect 5708 1844 5788 4170
rect 5708 1792 5722 1844
rect 5774 1792 5788 1844
rect 5708 1778 5788 1792
rect 5908 4042 5988 4777
rect 5908 3990 5922 4042
rect 5974 3990 5988 4042
rect 3912 1664 3992 1678
rect 3912 1612 3926 1664
rect 3978 1612 3992 1664
rect 3912 1598 3992 1612
rect 5908 1664 5988 3990
rect 5908 1612 5922 1664
rect 5974 1612 5988 1664
rect 5908 1598 5988 1612
rect 428 1484 508 1498
rect 428 1432 442 1484
rect 494 1432 508 1484
rect 428 1418 508 1432
rect 884 1484 964 1498
rect 884 1432 898 1484
rect 950 1432 964 1484
rect 884 1418 964 1432
rect 1340 1484 1420 1498
rect 1340 1432 1354 1484
rect 1406 1432 1420 1484
rect 1340 1418 1420 1432
rect 1796 1484 1876 1498
rect 1796 1432 1810 1484
rect 1862 1432 1876 1484
rect 1796 1418 1876 1432
rect 2252 1484 2332 1498
rect 2252 1432 2266 1484
rect 2318 1432 2332 1484
rect 2252 1418 2332 1432
rect 2708 1484 2788 1498
rect 2708 1432 2722 1484
rect 2774 1432 2788 1484
rect 2708 1418 2788 1432
rect 3164 1484 3244 1498
rect 3164 1432 3178 1484
rect 3230 1432 3244 1484
rect 3164 1418 3244 1432
rect 3620 1484 3700 1498
rect 3620 1432 3634 1484
rect 3686 1432 3700 1484
rect 3620 1418 3700 1432
rect 5308 1484 5388 1498
rect 5308 1432 5322 1484
rect 5374 1432 5388 1484
rect -40 1264 4460 1278
rect -40 1255 20 1264
rect 260 1255 4460 1264
rect -40 1221 -20 1255
rect 4440 1221 4460 1255
rect -40 1212 20 1221
rect 260 1212 4460 1221
rect -40 1198 4460 1212
rect 218 1064 298 1078
rect 218 1038 232 1064
rect 62 1012 232 1038
rect 284 1038 298 1064
rect 874 1064 954 1078
rect 874 1038 888 1064
rect 284 1012 454 1038
rect 62 868 454 1012
rect 718 1012 888 1038
rect 940 1038 954 1064
rect 1530 1064 1610 1078
rect 1530 1038 1544 1064
rect 940 1012 1110 1038
rect 718 868 1110 1012
rect 1374 1012 1544 1038
rect 1596 1038 1610 1064
rect 2186 1064 2266 1078
rect 2186 1038 2200 1064
rect 1596 1012 1766 1038
rect 1374 868 1766 1012
rect 2030 1012 2200 1038
rect 2252 1038 2266 1064
rect 2842 1064 2922 1078
rect 2842 1038 2856 1064
rect 2252 1012 2422 1038
rect 2030 868 2422 1012
rect 2686 1012 2856 1038
rect 2908 1038 2922 1064
rect 3498 1064 3578 1078
rect 3498 1038 3512 1064
rect 2908 1012 3078 1038
rect 2686 868 3078 1012
rect 3342 1012 3512 1038
rect 3564 1038 3578 1064
rect 4154 1064 4234 1078
rect 4154 1038 4168 1064
rect 3564 1012 3734 1038
rect 3342 868 3734 1012
rect 3998 1012 4168 1038
rect 4220 1038 4234 1064
rect 4810 1064 4890 1078
rect 4810 1038 4824 1064
rect 4220 1012 4390 1038
rect 3998 868 4390 1012
rect 4654 1012 4824 1038
rect 4876 1038 4890 1064
rect 4876 1012 5046 1038
rect 4654 868 5046 1012
rect 6 -340 52 0
rect 464 -120 510 0
rect 464 -134 544 -120
rect 464 -186 478 -134
rect 530 -186 544 -134
rect 464 -200 544 -186
rect 662 -340 708 0
rect 1120 -120 1166 0
rect 1120 -134 1200 -120
rect 1120 -186 1134 -134
rect 1186 -186 1200 -134
rect 1120 -200 1200 -186
rect 1318 -340 1364 0
rect 1776 -120 1822 0
rect 1776 -134 1856 -120
rect 1776 -186 1790 -134
rect 1842 -186 1856 -134
rect 1776 -200 1856 -186
rect 1974 -340 2020 0
rect 2432 -120 2478 0
rect 2432 -134 2512 -120
rect 2432 -186 2446 -134
rect 2498 -186 2512 -134
rect 2432 -200 2512 -186
rect 2630 -340 2676 0
rect 3088 -120 3134 0
rect 3088 -134 3168 -120
rect 3088 -186 3102 -134
rect 3154 -186 3168 -134
rect 3088 -200 3168 -186
rect 3286 -340 3332 0
rect 3744 -120 3790 0
rect 3744 -134 3824 -120
rect 3744 -186 3758 -134
rect 3810 -186 3824 -134
rect 3744 -200 3824 -186
rect 3942 -340 3988 0
rect 4400 -120 4446 0
rect 4400 -134 4480 -120
rect 4400 -186 4414 -134
rect 4466 -186 4480 -134
rect 4400 -200 4480 -186
rect 4598 -340 4644 0
rect 5056 -120 5102 0
rect 5056 -134 5136 -120
rect 5056 -186 5070 -134
rect 5122 -186 5136 -134
rect 5056 -200 5136 -186
rect 5308 -134 5388 1432
rect 5308 -186 5322 -134
rect 5374 -186 5388 -134
rect 5308 -200 5388 -186
rect 5508 1264 5588 1278
rect 5508 1212 5522 1264
rect 5574 1212 5588 1264
rect -40 -354 5148 -340
rect -40 -363 20 -354
rect 260 -363 5148 -354
rect -40 -397 -20 -363
rect 5128 -397 5148 -363
rect -40 -406 20 -397
rect 260 -406 5148 -397
rect -40 -420 5148 -406
rect 5508 -354 5588 1212
rect 5508 -406 5522 -354
rect 5574 -406 5588 -354
rect 5508 -420 5588 -406
<< via1 >>
rect 132 4777 184 4829
rect 588 4777 640 4829
rect 5922 4777 5974 4829
rect 278 4170 330 4222
rect 5722 4170 5774 4222
rect 734 3990 786 4042
rect 20 3813 260 3822
rect 20 3779 260 3813
rect 20 3770 260 3779
rect 1044 3370 1096 3422
rect 588 3190 640 3242
rect 1500 3370 1552 3422
rect 2412 3370 2464 3422
rect 1956 3190 2008 3242
rect 3780 3370 3832 3422
rect 2868 3190 2920 3242
rect 3324 3190 3376 3242
rect 734 1792 786 1844
rect 1190 1612 1242 1664
rect 1646 1612 1698 1664
rect 2102 1792 2154 1844
rect 2558 1612 2610 1664
rect 3014 1792 3066 1844
rect 3470 1792 3522 1844
rect 5722 1792 5774 1844
rect 5922 3990 5974 4042
rect 3926 1612 3978 1664
rect 5922 1612 5974 1664
rect 442 1432 494 1484
rect 898 1432 950 1484
rect 1354 1432 1406 1484
rect 1810 1432 1862 1484
rect 2266 1432 2318 1484
rect 2722 1432 2774 1484
rect 3178 1432 3230 1484
rect 3634 1432 3686 1484
rect 5322 1432 5374 1484
rect 20 1255 260 1264
rect 20 1221 260 1255
rect 20 1212 260 1221
rect 232 1012 284 1064
rect 888 1012 940 1064
rect 1544 1012 1596 1064
rect 2200 1012 2252 1064
rect 2856 1012 2908 1064
rect 3512 1012 3564 1064
rect 4168 1012 4220 1064
rect 4824 1012 4876 1064
rect 478 -186 530 -134
rect 1134 -186 1186 -134
rect 1790 -186 1842 -134
rect 2446 -186 2498 -134
rect 3102 -186 3154 -134
rect 3758 -186 3810 -134
rect 4414 -186 4466 -134
rect 5070 -186 5122 -134
rect 5322 -186 5374 -134
rect 5522 1212 5574 1264
rect 20 -363 260 -354
rect 20 -397 260 -363
rect 20 -406 260 -397
rect 5522 -406 5574 -354
<< metal2 >>
rect -100 4829 6248 4843
rect -100 4777 132 4829
rect 184 4777 588 4829
rect 640 4777 5922 4829
rect 5974 4777 6248 4829
rect -100 4763 6248 4777
rect -100 4222 6248 4236
rect -100 4170 278 4222
rect 330 4170 5722 4222
rect 5774 4170 6248 4222
rect -100 4156 6248 4170
rect -100 4042 6248 4056
rect -100 3990 734 4042
rect 786 3990 5922 4042
rect 5974 3990 6248 4042
rect -100 3976 6248 3990
rect -100 3822 6248 3836
rect -100 3770 20 3822
rect 260 3770 6248 3822
rect -100 3756 6248 3770
rect -100 3422 6248 3436
rect -100 3370 1044 3422
rect 1096 3370 1500 3422
rect 1552 3370 2412 3422
rect 2464 3370 3780 3422
rect 3832 3370 6248 3422
rect -100 3356 6248 3370
rect -100 3242 6248 3256
rect -100 3190 588 3242
rect 640 3190 1956 3242
rect 2008 3190 2868 3242
rect 2920 3190 3324 3242
rect 3376 3190 6248 3242
rect -100 3176 6248 3190
rect -100 1844 6248 1858
rect -100 1792 734 1844
rect 786 1792 2102 1844
rect 2154 1792 3014 1844
rect 3066 1792 3470 1844
rect 3522 1792 5722 1844
rect 5774 1792 6248 1844
rect -100 1778 6248 1792
rect -100 1664 6248 1678
rect -100 1612 1190 1664
rect 1242 1612 1646 1664
rect 1698 1612 2558 1664
rect 2610 1612 3926 1664
rect 3978 1612 5922 1664
rect 5974 1612 6248 1664
rect -100 1598 6248 1612
rect -100 1484 6248 1498
rect -100 1432 442 1484
rect 494 1432 898 1484
rect 950 1432 1354 1484
rect 1406 1432 1810 1484
rect 1862 1432 2266 1484
rect 2318 1432 2722 1484
rect 2774 1432 3178 1484
rect 3230 1432 3634 1484
rect 3686 1432 5322 1484
rect 5374 1432 6248 1484
rect -100 1418 6248 1432
rect -100 1264 6248 1278
rect -100 1212 20 1264
rect 260 1212 5522 1264
rect 5574 1212 6248 1264
rect -100 1198 6248 1212
rect -100 1064 6248 1078
rect -100 1012 232 1064
rect 284 1012 888 1064
rect 940 1012 1544 1064
rect 1596 1012 2200 1064
rect 2252 1012 2856 1064
rect 2908 1012 3512 1064
rect 3564 1012 4168 1064
rect 4220 1012 4824 1064
rect 4876 1012 6248 1064
rect -100 998 6248 1012
rect -100 -134 6248 -120
rect -100 -186 478 -134
rect 530 -186 1134 -134
rect 1186 -186 1790 -134
rect 1842 -186 2446 -134
rect 2498 -186 3102 -134
rect 3154 -186 3758 -134
rect 3810 -186 4414 -134
rect 4466 -186 5070 -134
rect 5122 -186 5322 -134
rect 5374 -186 6248 -134
rect -100 -200 6248 -186
rect -100 -354 6248 -340
rect -100 -406 20 -354
rect 260 -406 5522 -354
rect 5574 -406 6248 -354
rect -100 -420 6248 -406
use sky130_fd_pr__nfet_01v8_6L6VY2  XMN1_1
timestamp 1797389277
transform 1 0 614 0 1 2509
box -158 -557 158 557
use sky130_fd_pr__nfet_01v8_6L6VY2  XMN1_2
timestamp 1797389277
transform 1 0 1982 0 1 2509
box -158 -557 158 557
use sky130_fd_pr__nfet_01v8_6L6VY2  XMN1_3
timestamp 1797389277
transform 1 0 2894 0 1 2509
box -158 -557 158 557
use sky130_fd_pr__nfet_01v8_6L6VY2  XMN1_4
timestamp 1797389277
transform 1 0 3350 0 1 2509
box -158 -557 158 557
use sky130_fd_pr__nfet_01v8_6L6VY2  XMN2_1
timestamp 1797389277
transform 1 0 1070 0 1 2509
box -158 -557 158 557
use sky130_fd_pr__nfet_01v8_6L6VY2  XMN2_2
timestamp 1797389277
transform 1 0 1526 0 1 2509
box -158 -557 158 557
use sky130_fd_pr__nfet_01v8_6L6VY2  XMN2_3
timestamp 1797389277
transform 1 0 2438 0 1 2509
box -158 -557 158 557
use sky130_fd_pr__nfet_01v8_6L6VY2  XMN2_4
timestamp 1797389277
transform 1 0 3806 0 1 2509
box -158 -557 158 557
use sky130_fd_pr__pfet_01v8_NC7TQM  XMP1_1
timestamp 1797389277
transform 1 0 158 0 1 4492
box -194 -198 194 164
use sky130_fd_pr__pfet_01v8_NC7TQM  XMP2_1
timestamp 1797389277
transform 1 0 614 0 1 4492
box -194 -198 194 164
use sky130_fd_pr__nfet_01v8_AUYX3U  XMT_1
timestamp 1797389277
transform 1 0 258 0 1 431
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_AUYX3U  XMT_2
timestamp 1797389277
transform 1 0 914 0 1 431
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_AUYX3U  XMT_3
timestamp 1797389277
transform 1 0 1570 0 1 431
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_AUYX3U  XMT_4
timestamp 1797389277
transform 1 0 2226 0 1 431
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_AUYX3U  XMT_5
timestamp 1797389277
transform 1 0 2882 0 1 431
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_AUYX3U  XMT_6
timestamp 1797389277
transform 1 0 3538 0 1 431
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_AUYX3U  XMT_7
timestamp 1797389277
transform 1 0 4194 0 1 431
box -258 -457 258 457
use sky130_fd_pr__nfet_01v8_AUYX3U  XMT_8
timestamp 1797389277
transform 1 0 4850 0 1 431
box -258 -457 258 457
<< labels >>
flabel metal2 6168 3756 6248 3836 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 6168 -420 6248 -340 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 6168 3176 6248 3256 0 FreeSans 320 0 0 0 inp
port 3 nsew
flabel metal2 6168 3356 6248 3436 0 FreeSans 320 0 0 0 inn
port 4 nsew
flabel metal2 6168 998 6248 1078 0 FreeSans 320 0 0 0 nb
port 5 nsew
flabel metal2 6168 1778 6248 1858 0 FreeSans 320 0 0 0 out
port 6 nsew
flabel metal2 6168 1598 6248 1678 0 FreeSans 320 0 0 0 outd
port 7 nsew
<< properties >>
string hk_order_pair DABBABAABD
string hk_ports vdd 18.98 vss -1.9000000000000001 inp 16.08 inn 16.979999999999997 nb 5.19 out 9.09 outd 8.19
string hk_xb 31.24
<< end >>
