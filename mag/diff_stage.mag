magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1142 7163 1914 7183
rect 4648 7163 7248 7183
rect -1218 6996 7508 7163
rect -1460 2496 7508 6996
rect -1360 -1680 7508 2496
rect -1320 -1700 6428 -1680
<< nwell >>
rect -200 3756 972 5736
<< psubdiff >>
rect -60 1655 4480 1698
rect -60 1621 -20 1655
rect 4440 1621 4480 1655
rect -60 1578 4480 1621
rect -60 -363 5168 -320
rect -60 -397 -20 -363
rect 5128 -397 5168 -363
rect -60 -440 5168 -397
<< nsubdiff >>
rect -60 3893 832 3936
rect -60 3859 -20 3893
rect 792 3859 832 3893
rect -60 3816 832 3859
<< psubdiffcont >>
rect -20 1621 4440 1655
rect -20 -397 5128 -363
<< nsubdiffcont >>
rect -20 3859 792 3893
<< locali >>
rect -40 3893 812 3910
rect -40 3859 -20 3893
rect 792 3859 812 3893
rect -40 3842 812 3859
rect -40 1655 4460 1672
rect -40 1621 -20 1655
rect 4440 1621 4460 1655
rect -40 1604 4460 1621
rect -40 -363 5148 -346
rect -40 -397 -20 -363
rect 5128 -397 5148 -363
rect -40 -414 5148 -397
<< viali >>
rect -20 3859 792 3893
rect -20 1621 4440 1655
rect -20 -397 5128 -363
<< metal1 >>
rect 118 5909 198 5923
rect 118 5883 132 5909
rect 62 5857 132 5883
rect 184 5883 198 5909
rect 574 5909 654 5923
rect 574 5883 588 5909
rect 184 5857 254 5883
rect 62 5713 254 5857
rect 518 5857 588 5883
rect 640 5883 654 5909
rect 5908 5909 5988 5923
rect 640 5857 710 5883
rect 518 5713 710 5857
rect 5908 5857 5922 5909
rect 5974 5857 5988 5909
rect 6 3916 52 4436
rect 264 4316 310 4436
rect 264 4302 344 4316
rect 264 4250 278 4302
rect 330 4250 344 4302
rect 264 4236 344 4250
rect 462 3916 508 4436
rect 720 4136 766 4436
rect 5708 4302 5788 4316
rect 5708 4250 5722 4302
rect 5774 4250 5788 4302
rect 720 4122 800 4136
rect 720 4070 734 4122
rect 786 4070 800 4122
rect 720 4056 800 4070
rect -40 3902 812 3916
rect -40 3893 20 3902
rect 260 3893 812 3902
rect -40 3859 -20 3893
rect 792 3859 812 3893
rect -40 3850 20 3859
rect 260 3850 812 3859
rect -40 3836 812 3850
rect 118 3502 198 3516
rect 118 3476 132 3502
rect 62 3450 132 3476
rect 184 3476 198 3502
rect 4222 3502 4302 3516
rect 4222 3476 4236 3502
rect 184 3450 254 3476
rect 62 2946 254 3450
rect 4166 3450 4236 3476
rect 4288 3476 4302 3502
rect 5508 3502 5588 3516
rect 4288 3450 4358 3476
rect 1030 3322 1110 3336
rect 1030 3296 1044 3322
rect 974 3270 1044 3296
rect 1096 3296 1110 3322
rect 1486 3322 1566 3336
rect 1486 3296 1500 3322
rect 1096 3270 1166 3296
rect 574 3142 654 3156
rect 574 3116 588 3142
rect 518 3090 588 3116
rect 640 3116 654 3142
rect 640 3090 710 3116
rect 518 2946 710 3090
rect 974 2946 1166 3270
rect 1430 3270 1500 3296
rect 1552 3296 1566 3322
rect 2398 3322 2478 3336
rect 2398 3296 2412 3322
rect 1552 3270 1622 3296
rect 1430 2946 1622 3270
rect 2342 3270 2412 3296
rect 2464 3296 2478 3322
rect 3766 3322 3846 3336
rect 3766 3296 3780 3322
rect 2464 3270 2534 3296
rect 1942 3142 2022 3156
rect 1942 3116 1956 3142
rect 1886 3090 1956 3116
rect 2008 3116 2022 3142
rect 2008 3090 2078 3116
rect 1886 2946 2078 3090
rect 2342 2946 2534 3270
rect 3710 3270 3780 3296
rect 3832 3296 3846 3322
rect 3832 3270 3902 3296
rect 2854 3142 2934 3156
rect 2854 3116 2868 3142
rect 2798 3090 2868 3116
rect 2920 3116 2934 3142
rect 3310 3142 3390 3156
rect 3310 3116 3324 3142
rect 2920 3090 2990 3116
rect 2798 2946 2990 3090
rect 3254 3090 3324 3116
rect 3376 3116 3390 3142
rect 3376 3090 3446 3116
rect 3254 2946 3446 3090
rect 3710 2946 3902 3270
rect 4166 2946 4358 3450
rect 5508 3450 5522 3502
rect 5574 3450 5588 3502
rect 6 1678 52 2378
rect 264 1678 310 2378
rect 462 1898 508 2378
rect 720 2258 766 2378
rect 720 2244 800 2258
rect 720 2192 734 2244
rect 786 2192 800 2244
rect 720 2178 800 2192
rect 918 1898 964 2378
rect 1176 2078 1222 2378
rect 1176 2064 1256 2078
rect 1176 2012 1190 2064
rect 1242 2012 1256 2064
rect 1176 1998 1256 2012
rect 1374 1898 1420 2378
rect 1632 2078 1678 2378
rect 1632 2064 1712 2078
rect 1632 2012 1646 2064
rect 1698 2012 1712 2064
rect 1632 1998 1712 2012
rect 1830 1898 1876 2378
rect 2088 2258 2134 2378
rect 2088 2244 2168 2258
rect 2088 2192 2102 2244
rect 2154 2192 2168 2244
rect 2088 2178 2168 2192
rect 2286 1898 2332 2378
rect 2544 2078 2590 2378
rect 2544 2064 2624 2078
rect 2544 2012 2558 2064
rect 2610 2012 2624 2064
rect 2544 1998 2624 2012
rect 2742 1898 2788 2378
rect 3000 2258 3046 2378
rect 3000 2244 3080 2258
rect 3000 2192 3014 2244
rect 3066 2192 3080 2244
rect 3000 2178 3080 2192
rect 3198 1898 3244 2378
rect 3456 2258 3502 2378
rect 3456 2244 3536 2258
rect 3456 2192 3470 2244
rect 3522 2192 3536 2244
rect 3456 2178 3536 2192
rect 3654 1898 3700 2378
rect 3912 2078 3958 2378
rect 3912 2064 3992 2078
rect 3912 2012 3926 2064
rect 3978 2012 3992 2064
rect 3912 1998 3992 2012
rect 428 1884 508 1898
rect 428 1832 442 1884
rect 494 1832 508 1884
rect 428 1818 508 1832
rect 884 1884 964 1898
rect 884 1832 898 1884
rect 950 1832 964 1884
rect 884 1818 964 1832
rect 1340 1884 1420 1898
rect 1340 1832 1354 1884
rect 1406 1832 1420 1884
rect 1340 1818 1420 1832
rect 1796 1884 1876 1898
rect 1796 1832 1810 1884
rect 1862 1832 1876 1884
rect 1796 1818 1876 1832
rect 2252 1884 2332 1898
rect 2252 1832 2266 1884
rect 2318 1832 2332 1884
rect 2252 1818 2332 1832
rect 2708 1884 2788 1898
rect 2708 1832 2722 1884
rect 2774 1832 2788 1884
rect 2708 1818 2788 1832
rect 3164 1884 3244 1898
rect 3164 1832 3178 1884
rect 3230 1832 3244 1884
rect 3164 1818 3244 1832
rect 3620 1884 3700 1898
rect 3620 1832 3634 1884
rect 3686 1832 3700 1884
rect 3620 1818 3700 1832
rect 4110 1678 4156 2378
rect 4368 1678 4414 2378
rect 5308 1884 5388 1898
rect 5308 1832 5322 1884
rect 5374 1832 5388 1884
rect -40 1664 4460 1678
rect -40 1655 20 1664
rect 260 1655 4460 1664
rect -40 1621 -20 1655
rect 4440 1621 4460 1655
rect -40 1612 20 1621
rect 260 1612 4460 1621
rect -40 1598 4460 1612
rect 218 1464 298 1478
rect 218 1438 232 1464
rect 62 1412 232 1438
rect 284 1438 298 1464
rect 874 1464 954 1478
rect 874 1438 888 1464
rect 284 1412 454 1438
rect 62 1268 454 1412
rect 718 1412 888 1438
rect 940 1438 954 1464
rect 1530 1464 1610 1478
rect 1530 1438 1544 1464
rect 940 1412 1110 1438
rect 718 1268 1110 1412
rect 1374 1412 1544 1438
rect 1596 1438 1610 1464
rect 2186 1464 2266 1478
rect 2186 1438 2200 1464
rect 1596 1412 1766 1438
rect 1374 1268 1766 1412
rect 2030 1412 2200 1438
rect 2252 1438 2266 1464
rect 2842 1464 2922 1478
rect 2842 1438 2856 1464
rect 2252 1412 2422 1438
rect 2030 1268 2422 1412
rect 2686 1412 2856 1438
rect 2908 1438 2922 1464
rect 3498 1464 3578 1478
rect 3498 1438 3512 1464
rect 2908 1412 3078 1438
rect 2686 1268 3078 1412
rect 3342 1412 3512 1438
rect 3564 1438 3578 1464
rect 4154 1464 4234 1478
rect 4154 1438 4168 1464
rect 3564 1412 3734 1438
rect 3342 1268 3734 1412
rect 3998 1412 4168 1438
rect 4220 1438 4234 1464
rect 4810 1464 4890 1478
rect 4810 1438 4824 1464
rect 4220 1412 4390 1438
rect 3998 1268 4390 1412
rect 4654 1412 4824 1438
rect 4876 1438 4890 1464
rect 4876 1412 5046 1438
rect 4654 1268 5046 1412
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
rect 5308 -134 5388 1832
rect 5308 -186 5322 -134
rect 5374 -186 5388 -134
rect 5308 -200 5388 -186
rect 5508 1664 5588 3450
rect 5708 2244 5788 4250
rect 5708 2192 5722 2244
rect 5774 2192 5788 2244
rect 5708 2178 5788 2192
rect 5908 4122 5988 5857
rect 5908 4070 5922 4122
rect 5974 4070 5988 4122
rect 5908 2064 5988 4070
rect 5908 2012 5922 2064
rect 5974 2012 5988 2064
rect 5908 1998 5988 2012
rect 5508 1612 5522 1664
rect 5574 1612 5588 1664
rect -40 -354 5148 -340
rect -40 -363 20 -354
rect 260 -363 5148 -354
rect -40 -397 -20 -363
rect 5128 -397 5148 -363
rect -40 -406 20 -397
rect 260 -406 5148 -397
rect -40 -420 5148 -406
rect 5508 -354 5588 1612
rect 5508 -406 5522 -354
rect 5574 -406 5588 -354
rect 5508 -420 5588 -406
<< via1 >>
rect 132 5857 184 5909
rect 588 5857 640 5909
rect 5922 5857 5974 5909
rect 278 4250 330 4302
rect 5722 4250 5774 4302
rect 734 4070 786 4122
rect 20 3893 260 3902
rect 20 3859 260 3893
rect 20 3850 260 3859
rect 132 3450 184 3502
rect 4236 3450 4288 3502
rect 1044 3270 1096 3322
rect 588 3090 640 3142
rect 1500 3270 1552 3322
rect 2412 3270 2464 3322
rect 1956 3090 2008 3142
rect 3780 3270 3832 3322
rect 2868 3090 2920 3142
rect 3324 3090 3376 3142
rect 5522 3450 5574 3502
rect 734 2192 786 2244
rect 1190 2012 1242 2064
rect 1646 2012 1698 2064
rect 2102 2192 2154 2244
rect 2558 2012 2610 2064
rect 3014 2192 3066 2244
rect 3470 2192 3522 2244
rect 3926 2012 3978 2064
rect 442 1832 494 1884
rect 898 1832 950 1884
rect 1354 1832 1406 1884
rect 1810 1832 1862 1884
rect 2266 1832 2318 1884
rect 2722 1832 2774 1884
rect 3178 1832 3230 1884
rect 3634 1832 3686 1884
rect 5322 1832 5374 1884
rect 20 1655 260 1664
rect 20 1621 260 1655
rect 20 1612 260 1621
rect 232 1412 284 1464
rect 888 1412 940 1464
rect 1544 1412 1596 1464
rect 2200 1412 2252 1464
rect 2856 1412 2908 1464
rect 3512 1412 3564 1464
rect 4168 1412 4220 1464
rect 4824 1412 4876 1464
rect 478 -186 530 -134
rect 1134 -186 1186 -134
rect 1790 -186 1842 -134
rect 2446 -186 2498 -134
rect 3102 -186 3154 -134
rect 3758 -186 3810 -134
rect 4414 -186 4466 -134
rect 5070 -186 5122 -134
rect 5322 -186 5374 -134
rect 5722 2192 5774 2244
rect 5922 4070 5974 4122
rect 5922 2012 5974 2064
rect 5522 1612 5574 1664
rect 20 -363 260 -354
rect 20 -397 260 -363
rect 20 -406 260 -397
rect 5522 -406 5574 -354
<< metal2 >>
rect 118 5909 198 5923
rect 118 5903 132 5909
rect 42 5863 132 5903
rect 118 5857 132 5863
rect 184 5903 198 5909
rect 574 5909 654 5923
rect 574 5903 588 5909
rect 184 5863 588 5903
rect 184 5857 198 5863
rect 118 5843 198 5857
rect 574 5857 588 5863
rect 640 5903 654 5909
rect 5908 5909 5988 5923
rect 5908 5903 5922 5909
rect 640 5863 5922 5903
rect 640 5857 654 5863
rect 574 5843 654 5857
rect 5908 5857 5922 5863
rect 5974 5903 5988 5909
rect 5974 5863 6248 5903
rect 5974 5857 5988 5863
rect 5908 5843 5988 5857
rect 264 4302 344 4316
rect 264 4296 278 4302
rect 244 4256 278 4296
rect 264 4250 278 4256
rect 330 4296 344 4302
rect 5708 4302 5788 4316
rect 5708 4296 5722 4302
rect 330 4256 5722 4296
rect 330 4250 344 4256
rect 264 4236 344 4250
rect 5708 4250 5722 4256
rect 5774 4296 5788 4302
rect 5774 4256 6248 4296
rect 5774 4250 5788 4256
rect 5708 4236 5788 4250
rect 720 4122 800 4136
rect 720 4116 734 4122
rect 700 4076 734 4116
rect 720 4070 734 4076
rect 786 4116 800 4122
rect 5908 4122 5988 4136
rect 5908 4116 5922 4122
rect 786 4076 5922 4116
rect 786 4070 800 4076
rect 720 4056 800 4070
rect 5908 4070 5922 4076
rect 5974 4116 5988 4122
rect 5974 4076 6248 4116
rect 5974 4070 5988 4076
rect 5908 4056 5988 4070
rect -100 3902 6248 3916
rect -100 3850 20 3902
rect 260 3850 6248 3902
rect -100 3836 6248 3850
rect -100 3502 6248 3516
rect -100 3450 132 3502
rect 184 3450 4236 3502
rect 4288 3450 5522 3502
rect 5574 3450 6248 3502
rect -100 3436 6248 3450
rect 1030 3322 1110 3336
rect 1030 3316 1044 3322
rect 954 3276 1044 3316
rect 1030 3270 1044 3276
rect 1096 3316 1110 3322
rect 1486 3322 1566 3336
rect 1486 3316 1500 3322
rect 1096 3276 1500 3316
rect 1096 3270 1110 3276
rect 1030 3256 1110 3270
rect 1486 3270 1500 3276
rect 1552 3316 1566 3322
rect 2398 3322 2478 3336
rect 2398 3316 2412 3322
rect 1552 3276 2412 3316
rect 1552 3270 1566 3276
rect 1486 3256 1566 3270
rect 2398 3270 2412 3276
rect 2464 3316 2478 3322
rect 3766 3322 3846 3336
rect 3766 3316 3780 3322
rect 2464 3276 3780 3316
rect 2464 3270 2478 3276
rect 2398 3256 2478 3270
rect 3766 3270 3780 3276
rect 3832 3316 3846 3322
rect 3832 3276 6248 3316
rect 3832 3270 3846 3276
rect 3766 3256 3846 3270
rect 574 3142 654 3156
rect 574 3136 588 3142
rect 498 3096 588 3136
rect 574 3090 588 3096
rect 640 3136 654 3142
rect 1942 3142 2022 3156
rect 1942 3136 1956 3142
rect 640 3096 1956 3136
rect 640 3090 654 3096
rect 574 3076 654 3090
rect 1942 3090 1956 3096
rect 2008 3136 2022 3142
rect 2854 3142 2934 3156
rect 2854 3136 2868 3142
rect 2008 3096 2868 3136
rect 2008 3090 2022 3096
rect 1942 3076 2022 3090
rect 2854 3090 2868 3096
rect 2920 3136 2934 3142
rect 3310 3142 3390 3156
rect 3310 3136 3324 3142
rect 2920 3096 3324 3136
rect 2920 3090 2934 3096
rect 2854 3076 2934 3090
rect 3310 3090 3324 3096
rect 3376 3136 3390 3142
rect 3376 3096 6248 3136
rect 3376 3090 3390 3096
rect 3310 3076 3390 3090
rect 720 2244 800 2258
rect 720 2238 734 2244
rect 700 2198 734 2238
rect 720 2192 734 2198
rect 786 2238 800 2244
rect 2088 2244 2168 2258
rect 2088 2238 2102 2244
rect 786 2198 2102 2238
rect 786 2192 800 2198
rect 720 2178 800 2192
rect 2088 2192 2102 2198
rect 2154 2238 2168 2244
rect 3000 2244 3080 2258
rect 3000 2238 3014 2244
rect 2154 2198 3014 2238
rect 2154 2192 2168 2198
rect 2088 2178 2168 2192
rect 3000 2192 3014 2198
rect 3066 2238 3080 2244
rect 3456 2244 3536 2258
rect 3456 2238 3470 2244
rect 3066 2198 3470 2238
rect 3066 2192 3080 2198
rect 3000 2178 3080 2192
rect 3456 2192 3470 2198
rect 3522 2238 3536 2244
rect 5708 2244 5788 2258
rect 5708 2238 5722 2244
rect 3522 2198 5722 2238
rect 3522 2192 3536 2198
rect 3456 2178 3536 2192
rect 5708 2192 5722 2198
rect 5774 2238 5788 2244
rect 5774 2198 6248 2238
rect 5774 2192 5788 2198
rect 5708 2178 5788 2192
rect 1176 2064 1256 2078
rect 1176 2058 1190 2064
rect 1156 2018 1190 2058
rect 1176 2012 1190 2018
rect 1242 2058 1256 2064
rect 1632 2064 1712 2078
rect 1632 2058 1646 2064
rect 1242 2018 1646 2058
rect 1242 2012 1256 2018
rect 1176 1998 1256 2012
rect 1632 2012 1646 2018
rect 1698 2058 1712 2064
rect 2544 2064 2624 2078
rect 2544 2058 2558 2064
rect 1698 2018 2558 2058
rect 1698 2012 1712 2018
rect 1632 1998 1712 2012
rect 2544 2012 2558 2018
rect 2610 2058 2624 2064
rect 3912 2064 3992 2078
rect 3912 2058 3926 2064
rect 2610 2018 3926 2058
rect 2610 2012 2624 2018
rect 2544 1998 2624 2012
rect 3912 2012 3926 2018
rect 3978 2058 3992 2064
rect 5908 2064 5988 2078
rect 5908 2058 5922 2064
rect 3978 2018 5922 2058
rect 3978 2012 3992 2018
rect 3912 1998 3992 2012
rect 5908 2012 5922 2018
rect 5974 2058 5988 2064
rect 5974 2018 6248 2058
rect 5974 2012 5988 2018
rect 5908 1998 5988 2012
rect 428 1884 508 1898
rect 428 1832 442 1884
rect 494 1878 508 1884
rect 884 1884 964 1898
rect 884 1878 898 1884
rect 494 1838 898 1878
rect 494 1832 508 1838
rect 428 1818 508 1832
rect 884 1832 898 1838
rect 950 1878 964 1884
rect 1340 1884 1420 1898
rect 1340 1878 1354 1884
rect 950 1838 1354 1878
rect 950 1832 964 1838
rect 884 1818 964 1832
rect 1340 1832 1354 1838
rect 1406 1878 1420 1884
rect 1796 1884 1876 1898
rect 1796 1878 1810 1884
rect 1406 1838 1810 1878
rect 1406 1832 1420 1838
rect 1340 1818 1420 1832
rect 1796 1832 1810 1838
rect 1862 1878 1876 1884
rect 2252 1884 2332 1898
rect 2252 1878 2266 1884
rect 1862 1838 2266 1878
rect 1862 1832 1876 1838
rect 1796 1818 1876 1832
rect 2252 1832 2266 1838
rect 2318 1878 2332 1884
rect 2708 1884 2788 1898
rect 2708 1878 2722 1884
rect 2318 1838 2722 1878
rect 2318 1832 2332 1838
rect 2252 1818 2332 1832
rect 2708 1832 2722 1838
rect 2774 1878 2788 1884
rect 3164 1884 3244 1898
rect 3164 1878 3178 1884
rect 2774 1838 3178 1878
rect 2774 1832 2788 1838
rect 2708 1818 2788 1832
rect 3164 1832 3178 1838
rect 3230 1878 3244 1884
rect 3620 1884 3700 1898
rect 3620 1878 3634 1884
rect 3230 1838 3634 1878
rect 3230 1832 3244 1838
rect 3164 1818 3244 1832
rect 3620 1832 3634 1838
rect 3686 1878 3700 1884
rect 5308 1884 5388 1898
rect 5308 1878 5322 1884
rect 3686 1838 5322 1878
rect 3686 1832 3700 1838
rect 3620 1818 3700 1832
rect 5308 1832 5322 1838
rect 5374 1878 5388 1884
rect 5374 1838 6248 1878
rect 5374 1832 5388 1838
rect 5308 1818 5388 1832
rect -100 1664 6248 1678
rect -100 1612 20 1664
rect 260 1612 5522 1664
rect 5574 1612 6248 1664
rect -100 1598 6248 1612
rect 218 1464 298 1478
rect 218 1458 232 1464
rect 42 1418 232 1458
rect 218 1412 232 1418
rect 284 1458 298 1464
rect 874 1464 954 1478
rect 874 1458 888 1464
rect 284 1418 888 1458
rect 284 1412 298 1418
rect 218 1398 298 1412
rect 874 1412 888 1418
rect 940 1458 954 1464
rect 1530 1464 1610 1478
rect 1530 1458 1544 1464
rect 940 1418 1544 1458
rect 940 1412 954 1418
rect 874 1398 954 1412
rect 1530 1412 1544 1418
rect 1596 1458 1610 1464
rect 2186 1464 2266 1478
rect 2186 1458 2200 1464
rect 1596 1418 2200 1458
rect 1596 1412 1610 1418
rect 1530 1398 1610 1412
rect 2186 1412 2200 1418
rect 2252 1458 2266 1464
rect 2842 1464 2922 1478
rect 2842 1458 2856 1464
rect 2252 1418 2856 1458
rect 2252 1412 2266 1418
rect 2186 1398 2266 1412
rect 2842 1412 2856 1418
rect 2908 1458 2922 1464
rect 3498 1464 3578 1478
rect 3498 1458 3512 1464
rect 2908 1418 3512 1458
rect 2908 1412 2922 1418
rect 2842 1398 2922 1412
rect 3498 1412 3512 1418
rect 3564 1458 3578 1464
rect 4154 1464 4234 1478
rect 4154 1458 4168 1464
rect 3564 1418 4168 1458
rect 3564 1412 3578 1418
rect 3498 1398 3578 1412
rect 4154 1412 4168 1418
rect 4220 1458 4234 1464
rect 4810 1464 4890 1478
rect 4810 1458 4824 1464
rect 4220 1418 4824 1458
rect 4220 1412 4234 1418
rect 4154 1398 4234 1412
rect 4810 1412 4824 1418
rect 4876 1458 4890 1464
rect 4876 1418 6248 1458
rect 4876 1412 4890 1418
rect 4810 1398 4890 1412
rect 464 -134 544 -120
rect 464 -140 478 -134
rect 444 -180 478 -140
rect 464 -186 478 -180
rect 530 -140 544 -134
rect 1120 -134 1200 -120
rect 1120 -140 1134 -134
rect 530 -180 1134 -140
rect 530 -186 544 -180
rect 464 -200 544 -186
rect 1120 -186 1134 -180
rect 1186 -140 1200 -134
rect 1776 -134 1856 -120
rect 1776 -140 1790 -134
rect 1186 -180 1790 -140
rect 1186 -186 1200 -180
rect 1120 -200 1200 -186
rect 1776 -186 1790 -180
rect 1842 -140 1856 -134
rect 2432 -134 2512 -120
rect 2432 -140 2446 -134
rect 1842 -180 2446 -140
rect 1842 -186 1856 -180
rect 1776 -200 1856 -186
rect 2432 -186 2446 -180
rect 2498 -140 2512 -134
rect 3088 -134 3168 -120
rect 3088 -140 3102 -134
rect 2498 -180 3102 -140
rect 2498 -186 2512 -180
rect 2432 -200 2512 -186
rect 3088 -186 3102 -180
rect 3154 -140 3168 -134
rect 3744 -134 3824 -120
rect 3744 -140 3758 -134
rect 3154 -180 3758 -140
rect 3154 -186 3168 -180
rect 3088 -200 3168 -186
rect 3744 -186 3758 -180
rect 3810 -140 3824 -134
rect 4400 -134 4480 -120
rect 4400 -140 4414 -134
rect 3810 -180 4414 -140
rect 3810 -186 3824 -180
rect 3744 -200 3824 -186
rect 4400 -186 4414 -180
rect 4466 -140 4480 -134
rect 5056 -134 5136 -120
rect 5056 -140 5070 -134
rect 4466 -180 5070 -140
rect 4466 -186 4480 -180
rect 4400 -200 4480 -186
rect 5056 -186 5070 -180
rect 5122 -140 5136 -134
rect 5308 -134 5388 -120
rect 5308 -140 5322 -134
rect 5122 -180 5322 -140
rect 5122 -186 5136 -180
rect 5056 -200 5136 -186
rect 5308 -186 5322 -180
rect 5374 -140 5388 -134
rect 5374 -180 6248 -140
rect 5374 -186 5388 -180
rect 5308 -200 5388 -186
rect -100 -354 6248 -340
rect -100 -406 20 -354
rect 260 -406 5522 -354
rect 5574 -406 6248 -354
rect -100 -420 6248 -406
use sky130_fd_pr__nfet_01v8_JPUJR2  XMD_L
timestamp 0
transform 1 0 158 0 1 2659
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMD_R
timestamp 0
transform 1 0 4262 0 1 2659
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN1_1
timestamp 0
transform 1 0 614 0 1 2659
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN1_2
timestamp 0
transform 1 0 1982 0 1 2659
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN1_3
timestamp 0
transform 1 0 2894 0 1 2659
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN1_4
timestamp 0
transform 1 0 3350 0 1 2659
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN2_1
timestamp 0
transform 1 0 1070 0 1 2659
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN2_2
timestamp 0
transform 1 0 1526 0 1 2659
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN2_3
timestamp 0
transform 1 0 2438 0 1 2659
box -158 -307 158 307
use sky130_fd_pr__nfet_01v8_JPUJR2  XMN2_4
timestamp 0
transform 1 0 3806 0 1 2659
box -158 -307 158 307
use sky130_fd_pr__pfet_01v8_CC7TQX  XMP1_1
timestamp 0
transform 1 0 158 0 1 5072
box -194 -698 194 664
use sky130_fd_pr__pfet_01v8_CC7TQX  XMP2_1
timestamp 0
transform 1 0 614 0 1 5072
box -194 -698 194 664
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_1
timestamp 0
transform 1 0 258 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_2
timestamp 0
transform 1 0 914 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_3
timestamp 0
transform 1 0 1570 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_4
timestamp 0
transform 1 0 2226 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_5
timestamp 0
transform 1 0 2882 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_6
timestamp 0
transform 1 0 3538 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_7
timestamp 0
transform 1 0 4194 0 1 631
box -258 -657 258 657
use sky130_fd_pr__nfet_01v8_UNSTRS  XMT_8
timestamp 0
transform 1 0 4850 0 1 631
box -258 -657 258 657
<< labels >>
flabel metal2 6168 3836 6248 3916 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 6168 -420 6248 -340 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 6168 3096 6248 3136 0 FreeSans 320 0 0 0 inp
port 3 nsew
flabel metal2 6168 3276 6248 3316 0 FreeSans 320 0 0 0 inn
port 4 nsew
flabel metal2 6168 1418 6248 1458 0 FreeSans 320 0 0 0 nb
port 5 nsew
flabel metal2 6168 2198 6248 2238 0 FreeSans 320 0 0 0 out
port 6 nsew
flabel metal2 6168 2018 6248 2058 0 FreeSans 320 0 0 0 outd
port 7 nsew
flabel metal2 6168 -180 6248 -140 0 FreeSans 320 0 0 0 tail
<< properties >>
string hk_order_pair DABBABAABD
string hk_ports vdd 19.380000000000003 vss -1.9000000000000001 inp 15.579999999999998 inn 16.479999999999997 nb 7.19 out 11.090000000000002 outd 10.190000000000001
string hk_xb 31.24
<< end >>
