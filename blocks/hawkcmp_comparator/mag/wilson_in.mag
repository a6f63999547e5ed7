magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1766 7726 3342 8092
rect 11216 7726 13816 7746
rect -1766 5348 14076 7726
rect -1866 -1820 14076 5348
rect -1620 -2060 13036 -1820
<< dnwell >>
rect -426 3342 2002 6752
<< nwell >>
rect -506 6546 2082 6832
rect -506 3548 -220 6546
rect 1796 3548 2082 6546
rect -506 3262 2082 3548
<< pwell >>
rect -220 3548 1796 6546
<< nmos >>
rect 58 4208 88 6208
rect 344 4208 374 6208
rect 630 4208 660 6208
rect 916 4208 946 6208
rect 1202 4208 1232 6208
rect 1488 4208 1518 6208
<< ndiff >>
rect 0 6196 58 6208
rect 0 4220 12 6196
rect 46 4220 58 6196
rect 0 4208 58 4220
rect 88 6196 146 6208
rect 88 4220 100 6196
rect 134 4220 146 6196
rect 88 4208 146 4220
rect 286 6196 344 6208
rect 286 4220 298 6196
rect 332 4220 344 6196
rect 286 4208 344 4220
rect 374 6196 432 6208
rect 374 4220 386 6196
rect 420 4220 432 6196
rect 374 4208 432 4220
rect 572 6196 630 6208
rect 572 4220 584 6196
rect 618 4220 630 6196
rect 572 4208 630 4220
rect 660 6196 718 6208
rect 660 4220 672 6196
rect 706 4220 718 6196
rect 660 4208 718 4220
rect 858 6196 916 6208
rect 858 4220 870 6196
rect 904 4220 916 6196
rect 858 4208 916 4220
rect 946 6196 1004 6208
rect 946 4220 958 6196
rect 992 4220 1004 6196
rect 946 4208 1004 4220
rect 1144 6196 1202 6208
rect 1144 4220 1156 6196
rect 1190 4220 1202 6196
rect 1144 4208 1202 4220
rect 1232 6196 1290 6208
rect 1232 4220 1244 6196
rect 1278 4220 1290 6196
rect 1232 4208 1290 4220
rect 1430 6196 1488 6208
rect 1430 4220 1442 6196
rect 1476 4220 1488 6196
rect 1430 4208 1488 4220
rect 1518 6196 1576 6208
rect 1518 4220 1530 6196
rect 1564 4220 1576 6196
rect 1518 4208 1576 4220
<< ndiffc >>
rect 12 4220 46 6196
rect 100 4220 134 6196
rect 298 4220 332 6196
rect 386 4220 420 6196
rect 584 4220 618 6196
rect 672 4220 706 6196
rect 870 4220 904 6196
rect 958 4220 992 6196
rect 1156 4220 1190 6196
rect 1244 4220 1278 6196
rect 1442 4220 1476 6196
rect 1530 4220 1564 6196
<< psubdiff >>
rect -60 3665 1636 3708
rect -60 3631 -20 3665
rect 1596 3631 1636 3665
rect -60 3588 1636 3631
rect -360 3176 11776 3216
rect -360 3173 -317 3176
rect -283 3173 11699 3176
rect 11733 3173 11776 3176
rect -360 3139 -320 3173
rect 11736 3139 11776 3173
rect -360 -723 -317 3139
rect -283 3096 11699 3139
rect -283 -680 -240 3096
rect 11656 -680 11699 3096
rect -283 -723 11699 -680
rect 11733 -723 11776 3139
rect -360 -757 -320 -723
rect 11736 -757 11776 -723
rect -360 -760 -317 -757
rect -283 -760 11699 -757
rect 11733 -760 11776 -757
rect -360 -800 11776 -760
<< nsubdiff >>
rect -423 6706 1999 6749
rect -423 6672 -263 6706
rect 1839 6672 1999 6706
rect -423 6629 1999 6672
rect -423 6589 -303 6629
rect -423 3505 -380 6589
rect -346 3505 -303 6589
rect 1879 6589 1999 6629
rect -423 3465 -303 3505
rect 1879 3505 1922 6589
rect 1956 3505 1999 6589
rect 1879 3465 1999 3505
rect -423 3422 1999 3465
rect -423 3388 -263 3422
rect 1839 3388 1999 3422
rect -423 3345 1999 3388
<< psubdiffcont >>
rect -20 3631 1596 3665
rect -317 3173 -283 3176
rect 11699 3173 11733 3176
rect -320 3139 11736 3173
rect -317 -723 -283 3139
rect 11699 -723 11733 3139
rect -320 -757 11736 -723
rect -317 -760 -283 -757
rect 11699 -760 11733 -757
<< nsubdiffcont >>
rect -263 6672 1839 6706
rect -380 3505 -346 6589
rect 1922 3505 1956 6589
rect -263 3388 1839 3422
<< poly >>
rect 40 6280 106 6296
rect 40 6246 56 6280
rect 90 6246 106 6280
rect 40 6230 106 6246
rect 326 6280 392 6296
rect 326 6246 342 6280
rect 376 6246 392 6280
rect 326 6230 392 6246
rect 612 6280 678 6296
rect 612 6246 628 6280
rect 662 6246 678 6280
rect 612 6230 678 6246
rect 898 6280 964 6296
rect 898 6246 914 6280
rect 948 6246 964 6280
rect 898 6230 964 6246
rect 1184 6280 1250 6296
rect 1184 6246 1200 6280
rect 1234 6246 1250 6280
rect 1184 6230 1250 6246
rect 1470 6280 1536 6296
rect 1470 6246 1486 6280
rect 1520 6246 1536 6280
rect 1470 6230 1536 6246
rect 58 6208 88 6230
rect 344 6208 374 6230
rect 630 6208 660 6230
rect 916 6208 946 6230
rect 1202 6208 1232 6230
rect 1488 6208 1518 6230
rect 58 4182 88 4208
rect 344 4182 374 4208
rect 630 4182 660 4208
rect 916 4182 946 4208
rect 1202 4182 1232 4208
rect 1488 4182 1518 4208
<< polycont >>
rect 56 6246 90 6280
rect 342 6246 376 6280
rect 628 6246 662 6280
rect 914 6246 948 6280
rect 1200 6246 1234 6280
rect 1486 6246 1520 6280
<< locali >>
rect -397 6706 1973 6723
rect -397 6672 -263 6706
rect 1839 6672 1973 6706
rect -397 6655 1973 6672
rect -397 6589 -329 6655
rect -397 3505 -380 6589
rect -346 3505 -329 6589
rect 1905 6589 1973 6655
rect 40 6246 56 6280
rect 90 6246 106 6280
rect 326 6246 342 6280
rect 376 6246 392 6280
rect 612 6246 628 6280
rect 662 6246 678 6280
rect 898 6246 914 6280
rect 948 6246 964 6280
rect 1184 6246 1200 6280
rect 1234 6246 1250 6280
rect 1470 6246 1486 6280
rect 1520 6246 1536 6280
rect 12 6196 46 6212
rect 12 4204 46 4220
rect 100 6196 134 6212
rect 100 4204 134 4220
rect 298 6196 332 6212
rect 298 4204 332 4220
rect 386 6196 420 6212
rect 386 4204 420 4220
rect 584 6196 618 6212
rect 584 4204 618 4220
rect 672 6196 706 6212
rect 672 4204 706 4220
rect 870 6196 904 6212
rect 870 4204 904 4220
rect 958 6196 992 6212
rect 958 4204 992 4220
rect 1156 6196 1190 6212
rect 1156 4204 1190 4220
rect 1244 6196 1278 6212
rect 1244 4204 1278 4220
rect 1442 6196 1476 6212
rect 1442 4204 1476 4220
rect 1530 6196 1564 6212
rect 1530 4204 1564 4220
rect -40 3665 1616 3682
rect -40 3631 -20 3665
rect 1596 3631 1616 3665
rect -40 3614 1616 3631
rect -397 3439 -329 3505
rect 1905 3505 1922 6589
rect 1956 3505 1973 6589
rect 1905 3439 1973 3505
rect -397 3422 1973 3439
rect -397 3388 -263 3422
rect 1839 3388 1973 3422
rect -397 3371 1973 3388
rect -334 3190 -266 3196
rect 11682 3190 11750 3196
rect -340 3176 11756 3190
rect -340 3173 -317 3176
rect -283 3173 11699 3176
rect 11733 3173 11756 3176
rect -340 3139 -320 3173
rect 11736 3139 11756 3173
rect -340 3122 -317 3139
rect -334 -706 -317 3122
rect -340 -723 -317 -706
rect -283 3122 11699 3139
rect -283 -706 -266 3122
rect 11682 -706 11699 3122
rect -283 -723 11699 -706
rect 11733 3122 11756 3139
rect 11733 -706 11750 3122
rect 11733 -723 11756 -706
rect -340 -757 -320 -723
rect 11736 -757 11756 -723
rect -340 -760 -317 -757
rect -283 -760 11699 -757
rect 11733 -760 11756 -757
rect -340 -774 11756 -760
rect -334 -780 -266 -774
rect 11682 -780 11750 -774
<< viali >>
rect -263 6672 1839 6706
rect -380 3505 -346 6589
rect 56 6246 90 6280
rect 342 6246 376 6280
rect 628 6246 662 6280
rect 914 6246 948 6280
rect 1200 6246 1234 6280
rect 1486 6246 1520 6280
rect 12 4220 46 6196
rect 100 4220 134 6196
rect 298 4220 332 6196
rect 386 4220 420 6196
rect 584 4220 618 6196
rect 672 4220 706 6196
rect 870 4220 904 6196
rect 958 4220 992 6196
rect 1156 4220 1190 6196
rect 1244 4220 1278 6196
rect 1442 4220 1476 6196
rect 1530 4220 1564 6196
rect -20 3631 1596 3665
rect 1922 3505 1956 6589
rect -263 3388 1839 3422
rect -317 3173 -283 3176
rect 11699 3173 11733 3176
rect -320 3139 11736 3173
rect -317 -723 -283 3139
rect 11699 -723 11733 3139
rect -320 -757 11736 -723
rect -317 -760 -283 -757
rect 11699 -760 11733 -757
<< metal1 >>
rect -403 6706 1979 6729
rect -403 6672 -263 6706
rect 1839 6672 1979 6706
rect -403 6649 1979 6672
rect -403 6589 -323 6649
rect -403 3505 -380 6589
rect -346 3505 -323 6589
rect 1899 6589 1979 6649
rect 33 6472 113 6486
rect 33 6420 47 6472
rect 99 6420 113 6472
rect 33 6406 113 6420
rect 319 6472 399 6486
rect 319 6420 333 6472
rect 385 6420 399 6472
rect 319 6406 399 6420
rect 605 6472 685 6486
rect 605 6420 619 6472
rect 671 6420 685 6472
rect 605 6406 685 6420
rect 891 6472 971 6486
rect 891 6420 905 6472
rect 957 6420 971 6472
rect 891 6406 971 6420
rect 1177 6472 1257 6486
rect 1177 6420 1191 6472
rect 1243 6420 1257 6472
rect 1177 6406 1257 6420
rect 1463 6472 1543 6486
rect 1463 6420 1477 6472
rect 1529 6420 1543 6472
rect 1463 6406 1543 6420
rect 43 6280 103 6406
rect 43 6276 56 6280
rect 44 6246 56 6276
rect 90 6276 103 6280
rect 329 6280 389 6406
rect 329 6276 342 6280
rect 90 6246 102 6276
rect 44 6240 102 6246
rect 330 6246 342 6276
rect 376 6276 389 6280
rect 615 6280 675 6406
rect 615 6276 628 6280
rect 376 6246 388 6276
rect 330 6240 388 6246
rect 616 6246 628 6276
rect 662 6276 675 6280
rect 901 6280 961 6406
rect 901 6276 914 6280
rect 662 6246 674 6276
rect 616 6240 674 6246
rect 902 6246 914 6276
rect 948 6276 961 6280
rect 1187 6280 1247 6406
rect 1187 6276 1200 6280
rect 948 6246 960 6276
rect 902 6240 960 6246
rect 1188 6246 1200 6276
rect 1234 6276 1247 6280
rect 1473 6280 1533 6406
rect 1473 6276 1486 6280
rect 1234 6246 1246 6276
rect 1188 6240 1246 6246
rect 1474 6246 1486 6276
rect 1520 6276 1533 6280
rect 1520 6246 1532 6276
rect 1474 6240 1532 6246
rect 6 6196 52 6208
rect 6 4220 12 6196
rect 46 4220 52 6196
rect 6 3688 52 4220
rect 94 6196 140 6208
rect 94 4220 100 6196
rect 134 4220 140 6196
rect 94 3908 140 4220
rect 292 6196 338 6208
rect 292 4220 298 6196
rect 332 4220 338 6196
rect 94 3894 174 3908
rect 94 3842 108 3894
rect 160 3842 174 3894
rect 94 3828 174 3842
rect 292 3688 338 4220
rect 380 6196 426 6208
rect 380 4220 386 6196
rect 420 4220 426 6196
rect 380 3908 426 4220
rect 578 6196 624 6208
rect 578 4220 584 6196
rect 618 4220 624 6196
rect 380 3894 460 3908
rect 380 3842 394 3894
rect 446 3842 460 3894
rect 380 3828 460 3842
rect 578 3688 624 4220
rect 666 6196 712 6208
rect 666 4220 672 6196
rect 706 4220 712 6196
rect 666 3908 712 4220
rect 864 6196 910 6208
rect 864 4220 870 6196
rect 904 4220 910 6196
rect 666 3894 746 3908
rect 666 3842 680 3894
rect 732 3842 746 3894
rect 666 3828 746 3842
rect 864 3688 910 4220
rect 952 6196 998 6208
rect 952 4220 958 6196
rect 992 4220 998 6196
rect 952 3908 998 4220
rect 1150 6196 1196 6208
rect 1150 4220 1156 6196
rect 1190 4220 1196 6196
rect 952 3894 1032 3908
rect 952 3842 966 3894
rect 1018 3842 1032 3894
rect 952 3828 1032 3842
rect 1150 3688 1196 4220
rect 1238 6196 1284 6208
rect 1238 4220 1244 6196
rect 1278 4220 1284 6196
rect 1238 3908 1284 4220
rect 1436 6196 1482 6208
rect 1436 4220 1442 6196
rect 1476 4220 1482 6196
rect 1238 3894 1318 3908
rect 1238 3842 1252 3894
rect 1304 3842 1318 3894
rect 1238 3828 1318 3842
rect 1436 3688 1482 4220
rect 1524 6196 1570 6208
rect 1524 4220 1530 6196
rect 1564 4220 1570 6196
rect 1524 3908 1570 4220
rect 1524 3894 1604 3908
rect 1524 3842 1538 3894
rect 1590 3842 1604 3894
rect 1524 3828 1604 3842
rect 1899 3894 1922 6589
rect 1956 3894 1979 6589
rect 12476 6472 12556 6486
rect 12476 6420 12490 6472
rect 12542 6420 12556 6472
rect 1899 3842 1913 3894
rect 1965 3842 1979 3894
rect -40 3674 1616 3688
rect -40 3665 20 3674
rect 260 3665 1616 3674
rect -40 3631 -20 3665
rect 1596 3631 1616 3665
rect -40 3622 20 3631
rect 260 3622 1616 3631
rect -40 3608 1616 3622
rect -403 3445 -323 3505
rect 1899 3505 1922 3842
rect 1956 3505 1979 3842
rect 1899 3445 1979 3505
rect -403 3422 1979 3445
rect -403 3388 -263 3422
rect 1839 3388 1979 3422
rect -403 3365 1979 3388
rect 12076 4074 12156 4088
rect 12076 4022 12090 4074
rect 12142 4022 12156 4074
rect 12076 3674 12156 4022
rect 12076 3622 12090 3674
rect 12142 3622 12156 3674
rect -340 3176 11756 3196
rect -340 3173 -317 3176
rect -283 3173 11699 3176
rect 11733 3173 11756 3176
rect -340 3139 -320 3173
rect 11736 3139 11756 3173
rect -340 1244 -317 3139
rect -283 3116 11699 3139
rect -283 1244 -260 3116
rect 3274 2962 3354 2976
rect 3274 2936 3288 2962
rect 2918 2910 3288 2936
rect 3340 2936 3354 2962
rect 4330 2962 4410 2976
rect 4330 2936 4344 2962
rect 3340 2910 3710 2936
rect 33 2782 113 2796
rect 33 2730 47 2782
rect 99 2730 113 2782
rect 33 2716 113 2730
rect 319 2782 399 2796
rect 319 2730 333 2782
rect 385 2730 399 2782
rect 319 2716 399 2730
rect 605 2782 685 2796
rect 605 2730 619 2782
rect 671 2730 685 2782
rect 605 2716 685 2730
rect 891 2782 971 2796
rect 891 2730 905 2782
rect 957 2730 971 2782
rect 1462 2782 1542 2796
rect 1462 2756 1476 2782
rect 891 2716 971 2730
rect 1206 2730 1476 2756
rect 1528 2756 1542 2782
rect 2318 2782 2398 2796
rect 2318 2756 2332 2782
rect 1528 2730 1798 2756
rect 43 2486 103 2716
rect 329 2486 389 2716
rect 615 2486 675 2716
rect 901 2486 961 2716
rect 1206 2386 1798 2730
rect 2062 2730 2332 2756
rect 2384 2756 2398 2782
rect 2384 2730 2654 2756
rect 2062 2386 2654 2730
rect 2918 2586 3710 2910
rect 3974 2910 4344 2936
rect 4396 2936 4410 2962
rect 5386 2962 5466 2976
rect 5386 2936 5400 2962
rect 4396 2910 4766 2936
rect 3974 2586 4766 2910
rect 5030 2910 5400 2936
rect 5452 2936 5466 2962
rect 6442 2962 6522 2976
rect 6442 2936 6456 2962
rect 5452 2910 5822 2936
rect 5030 2586 5822 2910
rect 6086 2910 6456 2936
rect 6508 2936 6522 2962
rect 6508 2910 6878 2936
rect 6086 2586 6878 2910
rect 6 1618 52 1918
rect 94 1798 140 1918
rect 94 1784 174 1798
rect 94 1732 108 1784
rect 160 1732 174 1784
rect 94 1718 174 1732
rect 292 1618 338 1918
rect 380 1798 426 1918
rect 380 1784 460 1798
rect 380 1732 394 1784
rect 446 1732 460 1784
rect 380 1718 460 1732
rect 578 1618 624 1918
rect 666 1798 712 1918
rect 666 1784 746 1798
rect 666 1732 680 1784
rect 732 1732 746 1784
rect 666 1718 746 1732
rect 864 1618 910 1918
rect 952 1798 998 1918
rect 952 1784 1032 1798
rect 952 1732 966 1784
rect 1018 1732 1032 1784
rect 952 1718 1032 1732
rect -28 1604 52 1618
rect -28 1552 -14 1604
rect 38 1552 52 1604
rect -28 1538 52 1552
rect 258 1604 338 1618
rect 258 1552 272 1604
rect 324 1552 338 1604
rect 258 1538 338 1552
rect 544 1604 624 1618
rect 544 1552 558 1604
rect 610 1552 624 1604
rect 544 1538 624 1552
rect 830 1604 910 1618
rect 830 1552 844 1604
rect 896 1552 910 1604
rect 830 1538 910 1552
rect 1150 1258 1196 1918
rect -340 1192 -326 1244
rect -274 1192 -260 1244
rect -340 1044 -317 1192
rect -283 1044 -260 1192
rect 1116 1244 1196 1258
rect 1116 1192 1130 1244
rect 1182 1192 1196 1244
rect 1116 1178 1196 1192
rect 1808 1258 1854 1918
rect 2006 1258 2052 1918
rect 1808 1244 1888 1258
rect 1808 1192 1822 1244
rect 1874 1192 1888 1244
rect 1808 1178 1888 1192
rect 1972 1244 2052 1258
rect 1972 1192 1986 1244
rect 2038 1192 2052 1244
rect 1972 1178 2052 1192
rect 2664 1258 2710 1918
rect 2862 1258 2908 1918
rect 3720 1438 3766 1918
rect 3720 1424 3800 1438
rect 3720 1372 3734 1424
rect 3786 1372 3800 1424
rect 3720 1358 3800 1372
rect 3918 1258 3964 1918
rect 4776 1438 4822 1918
rect 4776 1424 4856 1438
rect 4776 1372 4790 1424
rect 4842 1372 4856 1424
rect 4776 1358 4856 1372
rect 4974 1258 5020 1918
rect 5832 1438 5878 1918
rect 5832 1424 5912 1438
rect 5832 1372 5846 1424
rect 5898 1372 5912 1424
rect 5832 1358 5912 1372
rect 6030 1258 6076 1918
rect 6888 1438 6934 1918
rect 6888 1424 6968 1438
rect 6888 1372 6902 1424
rect 6954 1372 6968 1424
rect 6888 1358 6968 1372
rect 2664 1244 2744 1258
rect 2664 1192 2678 1244
rect 2730 1192 2744 1244
rect 2664 1178 2744 1192
rect 2828 1244 2908 1258
rect 2828 1192 2842 1244
rect 2894 1192 2908 1244
rect 2828 1178 2908 1192
rect 3884 1244 3964 1258
rect 3884 1192 3898 1244
rect 3950 1192 3964 1244
rect 3884 1178 3964 1192
rect 4940 1244 5020 1258
rect 4940 1192 4954 1244
rect 5006 1192 5020 1244
rect 4940 1178 5020 1192
rect 5996 1244 6076 1258
rect 5996 1192 6010 1244
rect 6062 1192 6076 1244
rect 5996 1178 6076 1192
rect -340 992 -326 1044
rect -274 992 -260 1044
rect 418 1044 498 1058
rect 418 1018 432 1044
rect -340 -494 -317 992
rect -283 -494 -260 992
rect 62 992 432 1018
rect 484 1018 498 1044
rect 10978 1044 11058 1058
rect 10978 1018 10992 1044
rect 484 992 854 1018
rect 62 668 854 992
rect 10622 992 10992 1018
rect 11044 1018 11058 1044
rect 11044 992 11414 1018
rect 1474 864 1554 878
rect 1474 838 1488 864
rect 1118 812 1488 838
rect 1540 838 1554 864
rect 2530 864 2610 878
rect 2530 838 2544 864
rect 1540 812 1910 838
rect 1118 668 1910 812
rect 2174 812 2544 838
rect 2596 838 2610 864
rect 3586 864 3666 878
rect 3586 838 3600 864
rect 2596 812 2966 838
rect 2174 668 2966 812
rect 3230 812 3600 838
rect 3652 838 3666 864
rect 4642 864 4722 878
rect 4642 838 4656 864
rect 3652 812 4022 838
rect 3230 668 4022 812
rect 4286 812 4656 838
rect 4708 838 4722 864
rect 5698 864 5778 878
rect 5698 838 5712 864
rect 4708 812 5078 838
rect 4286 668 5078 812
rect 5342 812 5712 838
rect 5764 838 5778 864
rect 6754 864 6834 878
rect 6754 838 6768 864
rect 5764 812 6134 838
rect 5342 668 6134 812
rect 6398 812 6768 838
rect 6820 838 6834 864
rect 7810 864 7890 878
rect 7810 838 7824 864
rect 6820 812 7190 838
rect 6398 668 7190 812
rect 7454 812 7824 838
rect 7876 838 7890 864
rect 8866 864 8946 878
rect 8866 838 8880 864
rect 7876 812 8246 838
rect 7454 668 8246 812
rect 8510 812 8880 838
rect 8932 838 8946 864
rect 9922 864 10002 878
rect 9922 838 9936 864
rect 8932 812 9302 838
rect 8510 668 9302 812
rect 9566 812 9936 838
rect 9988 838 10002 864
rect 9988 812 10358 838
rect 9566 668 10358 812
rect 10622 668 11414 992
rect 6 -480 52 0
rect -340 -546 -326 -494
rect -274 -546 -260 -494
rect -340 -723 -317 -546
rect -283 -700 -260 -546
rect -28 -494 52 -480
rect -28 -546 -14 -494
rect 38 -546 52 -494
rect -28 -560 52 -546
rect 864 -480 910 0
rect 1062 -480 1108 0
rect 1920 -120 1966 0
rect 1920 -134 2000 -120
rect 1920 -186 1934 -134
rect 1986 -186 2000 -134
rect 1920 -200 2000 -186
rect 2118 -480 2164 0
rect 2976 -120 3022 0
rect 2976 -134 3056 -120
rect 2976 -186 2990 -134
rect 3042 -186 3056 -134
rect 2976 -200 3056 -186
rect 3174 -480 3220 0
rect 4032 -120 4078 0
rect 4032 -134 4112 -120
rect 4032 -186 4046 -134
rect 4098 -186 4112 -134
rect 4032 -200 4112 -186
rect 4230 -480 4276 0
rect 5088 -120 5134 0
rect 5088 -134 5168 -120
rect 5088 -186 5102 -134
rect 5154 -186 5168 -134
rect 5088 -200 5168 -186
rect 5286 -480 5332 0
rect 6144 -300 6190 0
rect 6144 -314 6224 -300
rect 6144 -366 6158 -314
rect 6210 -366 6224 -314
rect 6144 -380 6224 -366
rect 6342 -480 6388 0
rect 7200 -120 7246 0
rect 7200 -134 7280 -120
rect 7200 -186 7214 -134
rect 7266 -186 7280 -134
rect 7200 -200 7280 -186
rect 7398 -480 7444 0
rect 8256 -120 8302 0
rect 8256 -134 8336 -120
rect 8256 -186 8270 -134
rect 8322 -186 8336 -134
rect 8256 -200 8336 -186
rect 8454 -480 8500 0
rect 9312 -120 9358 0
rect 9312 -134 9392 -120
rect 9312 -186 9326 -134
rect 9378 -186 9392 -134
rect 9312 -200 9392 -186
rect 9510 -480 9556 0
rect 10368 -120 10414 0
rect 10368 -134 10448 -120
rect 10368 -186 10382 -134
rect 10434 -186 10448 -134
rect 10368 -200 10448 -186
rect 10566 -480 10612 0
rect 864 -494 944 -480
rect 864 -546 878 -494
rect 930 -546 944 -494
rect 864 -560 944 -546
rect 1028 -494 1108 -480
rect 1028 -546 1042 -494
rect 1094 -546 1108 -494
rect 1028 -560 1108 -546
rect 2084 -494 2164 -480
rect 2084 -546 2098 -494
rect 2150 -546 2164 -494
rect 2084 -560 2164 -546
rect 3140 -494 3220 -480
rect 3140 -546 3154 -494
rect 3206 -546 3220 -494
rect 3140 -560 3220 -546
rect 4196 -494 4276 -480
rect 4196 -546 4210 -494
rect 4262 -546 4276 -494
rect 4196 -560 4276 -546
rect 5252 -494 5332 -480
rect 5252 -546 5266 -494
rect 5318 -546 5332 -494
rect 5252 -560 5332 -546
rect 6308 -494 6388 -480
rect 6308 -546 6322 -494
rect 6374 -546 6388 -494
rect 6308 -560 6388 -546
rect 7364 -494 7444 -480
rect 7364 -546 7378 -494
rect 7430 -546 7444 -494
rect 7364 -560 7444 -546
rect 8420 -494 8500 -480
rect 8420 -546 8434 -494
rect 8486 -546 8500 -494
rect 8420 -560 8500 -546
rect 9476 -494 9556 -480
rect 9476 -546 9490 -494
rect 9542 -546 9556 -494
rect 9476 -560 9556 -546
rect 10532 -494 10612 -480
rect 10532 -546 10546 -494
rect 10598 -546 10612 -494
rect 10532 -560 10612 -546
rect 11424 -480 11470 0
rect 11424 -494 11504 -480
rect 11424 -546 11438 -494
rect 11490 -546 11504 -494
rect 11424 -560 11504 -546
rect 11676 -700 11699 3116
rect -283 -723 11699 -700
rect 11733 -723 11756 3139
rect 11876 1604 11956 1618
rect 11876 1552 11890 1604
rect 11942 1552 11956 1604
rect 11876 -134 11956 1552
rect 11876 -186 11890 -134
rect 11942 -186 11956 -134
rect 11876 -200 11956 -186
rect 12076 1424 12156 3622
rect 12476 2782 12556 6420
rect 12476 2730 12490 2782
rect 12542 2730 12556 2782
rect 12476 1784 12556 2730
rect 12476 1732 12490 1784
rect 12542 1732 12556 1784
rect 12476 1718 12556 1732
rect 12076 1372 12090 1424
rect 12142 1372 12156 1424
rect 12076 864 12156 1372
rect 12076 812 12090 864
rect 12142 812 12156 864
rect 12076 -314 12156 812
rect 12076 -366 12090 -314
rect 12142 -366 12156 -314
rect 12076 -380 12156 -366
rect 12276 1244 12356 1258
rect 12276 1192 12290 1244
rect 12342 1192 12356 1244
rect 12276 1044 12356 1192
rect 12276 992 12290 1044
rect 12342 992 12356 1044
rect 12276 -494 12356 992
rect 12276 -546 12290 -494
rect 12342 -546 12356 -494
rect 12276 -560 12356 -546
rect -340 -757 -320 -723
rect 11736 -757 11756 -723
rect -340 -760 -317 -757
rect -283 -760 11699 -757
rect 11733 -760 11756 -757
rect -340 -780 11756 -760
<< via1 >>
rect 47 6420 99 6472
rect 333 6420 385 6472
rect 619 6420 671 6472
rect 905 6420 957 6472
rect 1191 6420 1243 6472
rect 1477 6420 1529 6472
rect 108 3842 160 3894
rect 394 3842 446 3894
rect 680 3842 732 3894
rect 966 3842 1018 3894
rect 1252 3842 1304 3894
rect 1538 3842 1590 3894
rect 12490 6420 12542 6472
rect 1913 3842 1922 3894
rect 1922 3842 1956 3894
rect 1956 3842 1965 3894
rect 20 3665 260 3674
rect 20 3631 260 3665
rect 20 3622 260 3631
rect 12090 4022 12142 4074
rect 12090 3622 12142 3674
rect 3288 2910 3340 2962
rect 47 2730 99 2782
rect 333 2730 385 2782
rect 619 2730 671 2782
rect 905 2730 957 2782
rect 1476 2730 1528 2782
rect 2332 2730 2384 2782
rect 4344 2910 4396 2962
rect 5400 2910 5452 2962
rect 6456 2910 6508 2962
rect 108 1732 160 1784
rect 394 1732 446 1784
rect 680 1732 732 1784
rect 966 1732 1018 1784
rect -14 1552 38 1604
rect 272 1552 324 1604
rect 558 1552 610 1604
rect 844 1552 896 1604
rect -326 1192 -317 1244
rect -317 1192 -283 1244
rect -283 1192 -274 1244
rect 1130 1192 1182 1244
rect 1822 1192 1874 1244
rect 1986 1192 2038 1244
rect 3734 1372 3786 1424
rect 4790 1372 4842 1424
rect 5846 1372 5898 1424
rect 6902 1372 6954 1424
rect 2678 1192 2730 1244
rect 2842 1192 2894 1244
rect 3898 1192 3950 1244
rect 4954 1192 5006 1244
rect 6010 1192 6062 1244
rect -326 992 -317 1044
rect -317 992 -283 1044
rect -283 992 -274 1044
rect 432 992 484 1044
rect 10992 992 11044 1044
rect 1488 812 1540 864
rect 2544 812 2596 864
rect 3600 812 3652 864
rect 4656 812 4708 864
rect 5712 812 5764 864
rect 6768 812 6820 864
rect 7824 812 7876 864
rect 8880 812 8932 864
rect 9936 812 9988 864
rect -326 -546 -317 -494
rect -317 -546 -283 -494
rect -283 -546 -274 -494
rect -14 -546 38 -494
rect 1934 -186 1986 -134
rect 2990 -186 3042 -134
rect 4046 -186 4098 -134
rect 5102 -186 5154 -134
rect 6158 -366 6210 -314
rect 7214 -186 7266 -134
rect 8270 -186 8322 -134
rect 9326 -186 9378 -134
rect 10382 -186 10434 -134
rect 878 -546 930 -494
rect 1042 -546 1094 -494
rect 2098 -546 2150 -494
rect 3154 -546 3206 -494
rect 4210 -546 4262 -494
rect 5266 -546 5318 -494
rect 6322 -546 6374 -494
rect 7378 -546 7430 -494
rect 8434 -546 8486 -494
rect 9490 -546 9542 -494
rect 10546 -546 10598 -494
rect 11438 -546 11490 -494
rect 11890 1552 11942 1604
rect 11890 -186 11942 -134
rect 12490 2730 12542 2782
rect 12490 1732 12542 1784
rect 12090 1372 12142 1424
rect 12090 812 12142 864
rect 12090 -366 12142 -314
rect 12290 1192 12342 1244
rect 12290 992 12342 1044
rect 12290 -546 12342 -494
<< metal2 >>
rect 33 6472 113 6486
rect 33 6466 47 6472
rect 23 6426 47 6466
rect 33 6420 47 6426
rect 99 6466 113 6472
rect 319 6472 399 6486
rect 319 6466 333 6472
rect 99 6426 333 6466
rect 99 6420 113 6426
rect 33 6406 113 6420
rect 319 6420 333 6426
rect 385 6466 399 6472
rect 605 6472 685 6486
rect 605 6466 619 6472
rect 385 6426 619 6466
rect 385 6420 399 6426
rect 319 6406 399 6420
rect 605 6420 619 6426
rect 671 6466 685 6472
rect 891 6472 971 6486
rect 891 6466 905 6472
rect 671 6426 905 6466
rect 671 6420 685 6426
rect 605 6406 685 6420
rect 891 6420 905 6426
rect 957 6466 971 6472
rect 1177 6472 1257 6486
rect 1177 6466 1191 6472
rect 957 6426 1191 6466
rect 957 6420 971 6426
rect 891 6406 971 6420
rect 1177 6420 1191 6426
rect 1243 6466 1257 6472
rect 1463 6472 1543 6486
rect 1463 6466 1477 6472
rect 1243 6426 1477 6466
rect 1243 6420 1257 6426
rect 1177 6406 1257 6420
rect 1463 6420 1477 6426
rect 1529 6466 1543 6472
rect 12476 6472 12556 6486
rect 12476 6466 12490 6472
rect 1529 6426 12490 6466
rect 1529 6420 1543 6426
rect 1463 6406 1543 6420
rect 12476 6420 12490 6426
rect 12542 6466 12556 6472
rect 12542 6426 12816 6466
rect 12542 6420 12556 6426
rect 12476 6406 12556 6420
rect -606 4074 12816 4088
rect -606 4022 12090 4074
rect 12142 4022 12816 4074
rect -606 4008 12816 4022
rect -606 3894 12816 3908
rect -606 3842 108 3894
rect 160 3842 394 3894
rect 446 3842 680 3894
rect 732 3842 966 3894
rect 1018 3842 1252 3894
rect 1304 3842 1538 3894
rect 1590 3842 1913 3894
rect 1965 3842 12816 3894
rect -606 3828 12816 3842
rect -606 3674 12816 3688
rect -606 3622 20 3674
rect 260 3622 12090 3674
rect 12142 3622 12816 3674
rect -606 3608 12816 3622
rect 3274 2962 3354 2976
rect 3274 2956 3288 2962
rect 2898 2916 3288 2956
rect 3274 2910 3288 2916
rect 3340 2956 3354 2962
rect 4330 2962 4410 2976
rect 4330 2956 4344 2962
rect 3340 2916 4344 2956
rect 3340 2910 3354 2916
rect 3274 2896 3354 2910
rect 4330 2910 4344 2916
rect 4396 2956 4410 2962
rect 5386 2962 5466 2976
rect 5386 2956 5400 2962
rect 4396 2916 5400 2956
rect 4396 2910 4410 2916
rect 4330 2896 4410 2910
rect 5386 2910 5400 2916
rect 5452 2956 5466 2962
rect 6442 2962 6522 2976
rect 6442 2956 6456 2962
rect 5452 2916 6456 2956
rect 5452 2910 5466 2916
rect 5386 2896 5466 2910
rect 6442 2910 6456 2916
rect 6508 2956 6522 2962
rect 6508 2916 12816 2956
rect 6508 2910 6522 2916
rect 6442 2896 6522 2910
rect 33 2782 113 2796
rect 33 2776 47 2782
rect 23 2736 47 2776
rect 33 2730 47 2736
rect 99 2776 113 2782
rect 319 2782 399 2796
rect 319 2776 333 2782
rect 99 2736 333 2776
rect 99 2730 113 2736
rect 33 2716 113 2730
rect 319 2730 333 2736
rect 385 2776 399 2782
rect 605 2782 685 2796
rect 605 2776 619 2782
rect 385 2736 619 2776
rect 385 2730 399 2736
rect 319 2716 399 2730
rect 605 2730 619 2736
rect 671 2776 685 2782
rect 891 2782 971 2796
rect 891 2776 905 2782
rect 671 2736 905 2776
rect 671 2730 685 2736
rect 605 2716 685 2730
rect 891 2730 905 2736
rect 957 2776 971 2782
rect 1462 2782 1542 2796
rect 1462 2776 1476 2782
rect 957 2736 1476 2776
rect 957 2730 971 2736
rect 891 2716 971 2730
rect 1462 2730 1476 2736
rect 1528 2776 1542 2782
rect 2318 2782 2398 2796
rect 2318 2776 2332 2782
rect 1528 2736 2332 2776
rect 1528 2730 1542 2736
rect 1462 2716 1542 2730
rect 2318 2730 2332 2736
rect 2384 2776 2398 2782
rect 12476 2782 12556 2796
rect 12476 2776 12490 2782
rect 2384 2736 12490 2776
rect 2384 2730 2398 2736
rect 2318 2716 2398 2730
rect 12476 2730 12490 2736
rect 12542 2776 12556 2782
rect 12542 2736 12816 2776
rect 12542 2730 12556 2736
rect 12476 2716 12556 2730
rect 94 1784 174 1798
rect 94 1778 108 1784
rect 74 1738 108 1778
rect 94 1732 108 1738
rect 160 1778 174 1784
rect 380 1784 460 1798
rect 380 1778 394 1784
rect 160 1738 394 1778
rect 160 1732 174 1738
rect 94 1718 174 1732
rect 380 1732 394 1738
rect 446 1778 460 1784
rect 666 1784 746 1798
rect 666 1778 680 1784
rect 446 1738 680 1778
rect 446 1732 460 1738
rect 380 1718 460 1732
rect 666 1732 680 1738
rect 732 1778 746 1784
rect 952 1784 1032 1798
rect 952 1778 966 1784
rect 732 1738 966 1778
rect 732 1732 746 1738
rect 666 1718 746 1732
rect 952 1732 966 1738
rect 1018 1778 1032 1784
rect 12476 1784 12556 1798
rect 12476 1778 12490 1784
rect 1018 1738 12490 1778
rect 1018 1732 1032 1738
rect 952 1718 1032 1732
rect 12476 1732 12490 1738
rect 12542 1778 12556 1784
rect 12542 1738 12816 1778
rect 12542 1732 12556 1738
rect 12476 1718 12556 1732
rect -28 1604 52 1618
rect -28 1552 -14 1604
rect 38 1598 52 1604
rect 258 1604 338 1618
rect 258 1598 272 1604
rect 38 1558 272 1598
rect 38 1552 52 1558
rect -28 1538 52 1552
rect 258 1552 272 1558
rect 324 1598 338 1604
rect 544 1604 624 1618
rect 544 1598 558 1604
rect 324 1558 558 1598
rect 324 1552 338 1558
rect 258 1538 338 1552
rect 544 1552 558 1558
rect 610 1598 624 1604
rect 830 1604 910 1618
rect 830 1598 844 1604
rect 610 1558 844 1598
rect 610 1552 624 1558
rect 544 1538 624 1552
rect 830 1552 844 1558
rect 896 1598 910 1604
rect 11876 1604 11956 1618
rect 11876 1598 11890 1604
rect 896 1558 11890 1598
rect 896 1552 910 1558
rect 830 1538 910 1552
rect 11876 1552 11890 1558
rect 11942 1598 11956 1604
rect 11942 1558 12816 1598
rect 11942 1552 11956 1558
rect 11876 1538 11956 1552
rect 3720 1424 3800 1438
rect 3720 1418 3734 1424
rect 3700 1378 3734 1418
rect 3720 1372 3734 1378
rect 3786 1418 3800 1424
rect 4776 1424 4856 1438
rect 4776 1418 4790 1424
rect 3786 1378 4790 1418
rect 3786 1372 3800 1378
rect 3720 1358 3800 1372
rect 4776 1372 4790 1378
rect 4842 1418 4856 1424
rect 5832 1424 5912 1438
rect 5832 1418 5846 1424
rect 4842 1378 5846 1418
rect 4842 1372 4856 1378
rect 4776 1358 4856 1372
rect 5832 1372 5846 1378
rect 5898 1418 5912 1424
rect 6888 1424 6968 1438
rect 6888 1418 6902 1424
rect 5898 1378 6902 1418
rect 5898 1372 5912 1378
rect 5832 1358 5912 1372
rect 6888 1372 6902 1378
rect 6954 1418 6968 1424
rect 12076 1424 12156 1438
rect 12076 1418 12090 1424
rect 6954 1378 12090 1418
rect 6954 1372 6968 1378
rect 6888 1358 6968 1372
rect 12076 1372 12090 1378
rect 12142 1418 12156 1424
rect 12142 1378 12816 1418
rect 12142 1372 12156 1378
rect 12076 1358 12156 1372
rect -606 1244 12816 1258
rect -606 1192 -326 1244
rect -274 1192 1130 1244
rect 1182 1192 1822 1244
rect 1874 1192 1986 1244
rect 2038 1192 2678 1244
rect 2730 1192 2842 1244
rect 2894 1192 3898 1244
rect 3950 1192 4954 1244
rect 5006 1192 6010 1244
rect 6062 1192 12290 1244
rect 12342 1192 12816 1244
rect -606 1178 12816 1192
rect -606 1044 12816 1058
rect -606 992 -326 1044
rect -274 992 432 1044
rect 484 992 10992 1044
rect 11044 992 12290 1044
rect 12342 992 12816 1044
rect -606 978 12816 992
rect 1474 864 1554 878
rect 1474 858 1488 864
rect 1098 818 1488 858
rect 1474 812 1488 818
rect 1540 858 1554 864
rect 2530 864 2610 878
rect 2530 858 2544 864
rect 1540 818 2544 858
rect 1540 812 1554 818
rect 1474 798 1554 812
rect 2530 812 2544 818
rect 2596 858 2610 864
rect 3586 864 3666 878
rect 3586 858 3600 864
rect 2596 818 3600 858
rect 2596 812 2610 818
rect 2530 798 2610 812
rect 3586 812 3600 818
rect 3652 858 3666 864
rect 4642 864 4722 878
rect 4642 858 4656 864
rect 3652 818 4656 858
rect 3652 812 3666 818
rect 3586 798 3666 812
rect 4642 812 4656 818
rect 4708 858 4722 864
rect 5698 864 5778 878
rect 5698 858 5712 864
rect 4708 818 5712 858
rect 4708 812 4722 818
rect 4642 798 4722 812
rect 5698 812 5712 818
rect 5764 858 5778 864
rect 6754 864 6834 878
rect 6754 858 6768 864
rect 5764 818 6768 858
rect 5764 812 5778 818
rect 5698 798 5778 812
rect 6754 812 6768 818
rect 6820 858 6834 864
rect 7810 864 7890 878
rect 7810 858 7824 864
rect 6820 818 7824 858
rect 6820 812 6834 818
rect 6754 798 6834 812
rect 7810 812 7824 818
rect 7876 858 7890 864
rect 8866 864 8946 878
rect 8866 858 8880 864
rect 7876 818 8880 858
rect 7876 812 7890 818
rect 7810 798 7890 812
rect 8866 812 8880 818
rect 8932 858 8946 864
rect 9922 864 10002 878
rect 9922 858 9936 864
rect 8932 818 9936 858
rect 8932 812 8946 818
rect 8866 798 8946 812
rect 9922 812 9936 818
rect 9988 858 10002 864
rect 12076 864 12156 878
rect 12076 858 12090 864
rect 9988 818 12090 858
rect 9988 812 10002 818
rect 9922 798 10002 812
rect 12076 812 12090 818
rect 12142 858 12156 864
rect 12142 818 12816 858
rect 12142 812 12156 818
rect 12076 798 12156 812
rect 1920 -134 2000 -120
rect 1920 -140 1934 -134
rect 1900 -180 1934 -140
rect 1920 -186 1934 -180
rect 1986 -140 2000 -134
rect 2976 -134 3056 -120
rect 2976 -140 2990 -134
rect 1986 -180 2990 -140
rect 1986 -186 2000 -180
rect 1920 -200 2000 -186
rect 2976 -186 2990 -180
rect 3042 -140 3056 -134
rect 4032 -134 4112 -120
rect 4032 -140 4046 -134
rect 3042 -180 4046 -140
rect 3042 -186 3056 -180
rect 2976 -200 3056 -186
rect 4032 -186 4046 -180
rect 4098 -140 4112 -134
rect 5088 -134 5168 -120
rect 5088 -140 5102 -134
rect 4098 -180 5102 -140
rect 4098 -186 4112 -180
rect 4032 -200 4112 -186
rect 5088 -186 5102 -180
rect 5154 -140 5168 -134
rect 7200 -134 7280 -120
rect 7200 -140 7214 -134
rect 5154 -180 7214 -140
rect 5154 -186 5168 -180
rect 5088 -200 5168 -186
rect 7200 -186 7214 -180
rect 7266 -140 7280 -134
rect 8256 -134 8336 -120
rect 8256 -140 8270 -134
rect 7266 -180 8270 -140
rect 7266 -186 7280 -180
rect 7200 -200 7280 -186
rect 8256 -186 8270 -180
rect 8322 -140 8336 -134
rect 9312 -134 9392 -120
rect 9312 -140 9326 -134
rect 8322 -180 9326 -140
rect 8322 -186 8336 -180
rect 8256 -200 8336 -186
rect 9312 -186 9326 -180
rect 9378 -140 9392 -134
rect 10368 -134 10448 -120
rect 10368 -140 10382 -134
rect 9378 -180 10382 -140
rect 9378 -186 9392 -180
rect 9312 -200 9392 -186
rect 10368 -186 10382 -180
rect 10434 -140 10448 -134
rect 11876 -134 11956 -120
rect 11876 -140 11890 -134
rect 10434 -180 11890 -140
rect 10434 -186 10448 -180
rect 10368 -200 10448 -186
rect 11876 -186 11890 -180
rect 11942 -140 11956 -134
rect 11942 -180 12816 -140
rect 11942 -186 11956 -180
rect 11876 -200 11956 -186
rect 6144 -314 6224 -300
rect 6144 -320 6158 -314
rect 6124 -360 6158 -320
rect 6144 -366 6158 -360
rect 6210 -320 6224 -314
rect 12076 -314 12156 -300
rect 12076 -320 12090 -314
rect 6210 -360 12090 -320
rect 6210 -366 6224 -360
rect 6144 -380 6224 -366
rect 12076 -366 12090 -360
rect 12142 -320 12156 -314
rect 12142 -360 12816 -320
rect 12142 -366 12156 -360
rect 12076 -380 12156 -366
rect -606 -494 12816 -480
rect -606 -546 -326 -494
rect -274 -546 -14 -494
rect 38 -546 878 -494
rect 930 -546 1042 -494
rect 1094 -546 2098 -494
rect 2150 -546 3154 -494
rect 3206 -546 4210 -494
rect 4262 -546 5266 -494
rect 5318 -546 6322 -494
rect 6374 -546 7378 -494
rect 7430 -546 8434 -494
rect 8486 -546 9490 -494
rect 9542 -546 10546 -494
rect 10598 -546 11438 -494
rect 11490 -546 12290 -494
rect 12342 -546 12816 -494
rect -606 -560 12816 -546
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A1
timestamp 0
transform 1 0 1514 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A2
timestamp 0
transform 1 0 2570 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A3
timestamp 0
transform 1 0 3626 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A4
timestamp 0
transform 1 0 4682 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A5
timestamp 0
transform 1 0 6794 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A6
timestamp 0
transform 1 0 7850 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A7
timestamp 0
transform 1 0 8906 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1A8
timestamp 0
transform 1 0 9962 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1B1
timestamp 0
transform 1 0 5738 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1D1
timestamp 0
transform 1 0 458 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  r1D2
timestamp 0
transform 1 0 11018 0 1 331
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_2JHC94  XM4_1
timestamp 0
transform 1 0 73 0 1 2199
box -73 -307 73 307
use sky130_fd_pr__nfet_01v8_2JHC94  XM4_2
timestamp 0
transform 1 0 359 0 1 2199
box -73 -307 73 307
use sky130_fd_pr__nfet_01v8_2JHC94  XM4_3
timestamp 0
transform 1 0 645 0 1 2199
box -73 -307 73 307
use sky130_fd_pr__nfet_01v8_2JHC94  XM4_4
timestamp 0
transform 1 0 931 0 1 2199
box -73 -307 73 307
use sky130_fd_pr__nfet_01v8_VTFLRJ  XMC_1
timestamp 0
transform 1 0 1502 0 1 2149
box -358 -257 358 257
use sky130_fd_pr__nfet_01v8_VTFLRJ  XMC_2
timestamp 0
transform 1 0 2358 0 1 2149
box -358 -257 358 257
use sky130_fd_pr__nfet_01v8_QT8BJB  XMK_1
timestamp 0
transform 1 0 3314 0 1 2249
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  XMK_2
timestamp 0
transform 1 0 4370 0 1 2249
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  XMK_3
timestamp 0
transform 1 0 5426 0 1 2249
box -458 -357 458 357
use sky130_fd_pr__nfet_01v8_QT8BJB  XMK_4
timestamp 0
transform 1 0 6482 0 1 2249
box -458 -357 458 357
<< labels >>
flabel metal2 12736 3828 12816 3908 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 12736 -560 12816 -480 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 12736 1738 12816 1778 0 FreeSans 320 0 0 0 in
port 3 nsew
flabel metal2 12736 -360 12816 -320 0 FreeSans 320 0 0 0 y
port 4 nsew
flabel metal2 12736 2916 12816 2956 0 FreeSans 320 0 0 0 nb
port 5 nsew
flabel metal2 12736 -180 12816 -140 0 FreeSans 320 0 0 0 a
<< properties >>
string hk_island -2.53 16.310000000000002 10.409999999999997 34.160000000000004 9.694999999999997
string hk_order_m12 DAAAABAAAAD
string hk_ports vdd 19.34 vss -2.6 in 8.790000000000001 y -1.7 nb 14.679999999999998
string hk_ring -1.5 -3.7 58.580000000000005 15.78
string hk_xb 64.08000000000001
<< end >>
