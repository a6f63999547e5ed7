magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1367 5338 1273 5378
rect -1367 3509 7614 5338
rect -1460 -105 7614 3509
rect -1380 -1300 7614 -105
rect -1380 -1320 7294 -1300
rect -995 -1788 7174 -1320
rect -877 -1812 7056 -1788
rect 2173 -1988 5209 -1812
rect 2391 -2012 4991 -1988
<< nwell >>
rect 954 2249 1330 2669
rect -200 1155 6114 2249
<< psubdiff >>
rect -120 17 6034 60
rect -120 -17 -80 17
rect 5994 -17 6034 17
rect -120 -60 6034 -17
<< nsubdiff >>
rect -120 2166 6034 2209
rect -120 2132 -80 2166
rect 5994 2132 6034 2166
rect -120 2089 6034 2132
<< psubdiffcont >>
rect -80 -17 5994 17
<< nsubdiffcont >>
rect -80 2132 5994 2166
<< locali >>
rect -100 2166 6014 2183
rect -100 2132 -80 2166
rect 5994 2132 6014 2166
rect -100 2115 6014 2132
rect -100 17 6014 34
rect -100 -17 -80 17
rect 5994 -17 6014 17
rect -100 -34 6014 -17
<< viali >>
rect -80 2132 5994 2166
rect -80 -17 5994 17
<< metal1 >>
rect 1102 2696 1182 2710
rect 1102 2644 1116 2696
rect 1168 2644 1182 2696
rect 1102 2630 1182 2644
rect 1040 2189 1086 2389
rect 1198 2189 1244 2389
rect -100 2175 6214 2189
rect -100 2166 1019 2175
rect 1071 2166 1494 2175
rect 1546 2166 1969 2175
rect 2021 2166 2444 2175
rect 2496 2166 2919 2175
rect 2971 2166 3475 2175
rect 3527 2166 4031 2175
rect 4083 2166 4506 2175
rect 4558 2166 6148 2175
rect -100 2132 -80 2166
rect 5994 2132 6148 2166
rect -100 2123 1019 2132
rect 1071 2123 1494 2132
rect 1546 2123 1969 2132
rect 2021 2123 2444 2132
rect 2496 2123 2919 2132
rect 2971 2123 3475 2132
rect 3527 2123 4031 2132
rect 4083 2123 4506 2132
rect 4558 2123 6148 2132
rect 6200 2123 6214 2175
rect -100 2109 6214 2123
rect 6 1423 52 2109
rect 292 1423 338 2109
rect 1013 2013 1181 2109
rect 1488 2013 1656 2109
rect 1963 2013 2131 2109
rect 2438 2013 2606 2109
rect 2913 2013 3081 2109
rect 3469 2013 3637 2109
rect 4025 2013 4193 2109
rect 4500 2013 4668 2109
rect 909 1787 989 1801
rect 909 1735 923 1787
rect 975 1735 989 1787
rect 909 1721 989 1735
rect 1384 1787 1464 1801
rect 1384 1735 1398 1787
rect 1450 1735 1464 1787
rect 1384 1721 1464 1735
rect 1859 1787 1939 1801
rect 1859 1735 1873 1787
rect 1925 1735 1939 1787
rect 1859 1721 1939 1735
rect 2334 1787 2414 1801
rect 2334 1735 2348 1787
rect 2400 1735 2414 1787
rect 2334 1721 2414 1735
rect 2809 1787 2889 1801
rect 2809 1735 2823 1787
rect 2875 1735 2889 1787
rect 2809 1721 2889 1735
rect 3365 1787 3445 1801
rect 3365 1735 3379 1787
rect 3431 1735 3445 1787
rect 3365 1721 3445 1735
rect 3921 1787 4001 1801
rect 3921 1735 3935 1787
rect 3987 1735 4001 1787
rect 3921 1721 4001 1735
rect 4396 1787 4476 1801
rect 4396 1735 4410 1787
rect 4462 1735 4476 1787
rect 4396 1721 4476 1735
rect 1102 1558 1182 1572
rect 1102 1506 1116 1558
rect 1168 1506 1182 1558
rect 1102 1492 1182 1506
rect 1104 1423 1150 1492
rect 1579 1423 1625 1555
rect 2054 1423 2100 1555
rect 2529 1423 2575 1555
rect 3004 1423 3050 1555
rect 3560 1423 3606 1555
rect 4116 1423 4162 1555
rect 4591 1423 4637 1555
rect 4883 1423 4929 2109
rect 5169 1423 5215 2109
rect 5625 1423 5671 2109
rect 97 1365 177 1379
rect 97 1313 111 1365
rect 163 1313 177 1365
rect 97 1299 177 1313
rect 383 1365 463 1379
rect 383 1313 397 1365
rect 449 1313 463 1365
rect 383 1299 463 1313
rect 1195 1365 1275 1379
rect 1195 1313 1209 1365
rect 1261 1313 1275 1365
rect 1195 1299 1275 1313
rect 1670 1365 1750 1379
rect 1670 1313 1684 1365
rect 1736 1313 1750 1365
rect 1670 1299 1750 1313
rect 2145 1365 2225 1379
rect 2145 1313 2159 1365
rect 2211 1313 2225 1365
rect 2145 1299 2225 1313
rect 2620 1365 2700 1379
rect 2620 1313 2634 1365
rect 2686 1313 2700 1365
rect 2620 1299 2700 1313
rect 3095 1365 3175 1379
rect 3095 1313 3109 1365
rect 3161 1313 3175 1365
rect 3095 1299 3175 1313
rect 3651 1365 3731 1379
rect 3651 1313 3665 1365
rect 3717 1313 3731 1365
rect 3651 1299 3731 1313
rect 4207 1365 4287 1379
rect 4207 1313 4221 1365
rect 4273 1313 4287 1365
rect 4207 1299 4287 1313
rect 4682 1365 4762 1379
rect 4682 1313 4696 1365
rect 4748 1313 4762 1365
rect 4682 1299 4762 1313
rect 4974 1365 5054 1379
rect 4974 1313 4988 1365
rect 5040 1313 5054 1365
rect 4974 1299 5054 1313
rect 5260 1365 5340 1379
rect 5260 1313 5274 1365
rect 5326 1313 5340 1365
rect 5260 1299 5340 1313
rect 5716 1365 5796 1379
rect 5716 1313 5730 1365
rect 5782 1313 5796 1365
rect 5716 1299 5796 1313
rect -87 1098 -7 1108
rect 43 1098 103 1214
rect -87 1094 103 1098
rect -87 1042 -73 1094
rect -21 1042 103 1094
rect -87 1038 103 1042
rect -87 1028 -7 1038
rect 43 356 103 1038
rect 137 1098 217 1108
rect 329 1098 389 1214
rect 137 1094 389 1098
rect 137 1042 151 1094
rect 203 1042 389 1094
rect 137 1038 389 1042
rect 137 1028 217 1038
rect 329 356 389 1038
rect 423 1098 503 1108
rect 1141 1098 1201 1214
rect 423 1094 1201 1098
rect 423 1042 437 1094
rect 489 1042 1201 1094
rect 423 1038 1201 1042
rect 423 1028 503 1038
rect 1141 952 1201 1038
rect 1235 1098 1315 1108
rect 1616 1098 1676 1214
rect 1235 1094 1676 1098
rect 1235 1042 1249 1094
rect 1301 1042 1676 1094
rect 1235 1038 1676 1042
rect 1235 1028 1315 1038
rect 1616 952 1676 1038
rect 1710 1098 1790 1108
rect 2091 1098 2151 1214
rect 1710 1094 2151 1098
rect 1710 1042 1724 1094
rect 1776 1042 2151 1094
rect 1710 1038 2151 1042
rect 1710 1028 1790 1038
rect 2091 952 2151 1038
rect 2185 1098 2265 1108
rect 2566 1098 2626 1214
rect 2185 1094 2626 1098
rect 2185 1042 2199 1094
rect 2251 1042 2626 1094
rect 2185 1038 2626 1042
rect 2185 1028 2265 1038
rect 2566 952 2626 1038
rect 2660 1098 2740 1108
rect 3041 1098 3101 1214
rect 2660 1094 3101 1098
rect 2660 1042 2674 1094
rect 2726 1042 3101 1094
rect 2660 1038 3101 1042
rect 2660 1028 2740 1038
rect 3041 952 3101 1038
rect 3135 1098 3215 1108
rect 3597 1098 3657 1214
rect 3135 1094 3657 1098
rect 3135 1042 3149 1094
rect 3201 1042 3657 1094
rect 3135 1038 3657 1042
rect 3135 1028 3215 1038
rect 3597 952 3657 1038
rect 3691 1098 3771 1108
rect 4153 1098 4213 1214
rect 3691 1094 4213 1098
rect 3691 1042 3705 1094
rect 3757 1042 4213 1094
rect 3691 1038 4213 1042
rect 3691 1028 3771 1038
rect 4153 952 4213 1038
rect 4247 1098 4327 1108
rect 4628 1098 4688 1214
rect 4247 1094 4688 1098
rect 4247 1042 4261 1094
rect 4313 1042 4688 1094
rect 4247 1038 4688 1042
rect 4247 1028 4327 1038
rect 4628 952 4688 1038
rect 4790 1098 4870 1108
rect 4920 1098 4980 1214
rect 4790 1094 4980 1098
rect 4790 1042 4804 1094
rect 4856 1042 4980 1094
rect 4790 1038 4980 1042
rect 4790 1028 4870 1038
rect 1195 904 1275 918
rect 1195 852 1209 904
rect 1261 852 1275 904
rect 1195 838 1275 852
rect 1670 904 1750 918
rect 1670 852 1684 904
rect 1736 852 1750 904
rect 1670 838 1750 852
rect 2145 904 2225 918
rect 2145 852 2159 904
rect 2211 852 2225 904
rect 2145 838 2225 852
rect 2620 904 2700 918
rect 2620 852 2634 904
rect 2686 852 2700 904
rect 2620 838 2700 852
rect 3095 904 3175 918
rect 3095 852 3109 904
rect 3161 852 3175 904
rect 3095 838 3175 852
rect 3651 904 3731 918
rect 3651 852 3665 904
rect 3717 852 3731 904
rect 3651 838 3731 852
rect 4207 904 4287 918
rect 4207 852 4221 904
rect 4273 852 4287 904
rect 4207 838 4287 852
rect 4682 904 4762 918
rect 4682 852 4696 904
rect 4748 852 4762 904
rect 4682 838 4762 852
rect 1104 767 1150 836
rect 1102 753 1182 767
rect 1102 701 1116 753
rect 1168 701 1182 753
rect 1579 704 1625 836
rect 2054 704 2100 836
rect 2529 704 2575 836
rect 3004 704 3050 836
rect 3560 704 3606 836
rect 4116 704 4162 836
rect 4591 704 4637 836
rect 1102 687 1182 701
rect 1005 524 1085 538
rect 1005 472 1019 524
rect 1071 472 1085 524
rect 1005 458 1085 472
rect 1480 524 1560 538
rect 1480 472 1494 524
rect 1546 472 1560 524
rect 1480 458 1560 472
rect 1955 524 2035 538
rect 1955 472 1969 524
rect 2021 472 2035 524
rect 1955 458 2035 472
rect 2430 524 2510 538
rect 2430 472 2444 524
rect 2496 472 2510 524
rect 2430 458 2510 472
rect 2905 524 2985 538
rect 2905 472 2919 524
rect 2971 472 2985 524
rect 2905 458 2985 472
rect 3461 524 3541 538
rect 3461 472 3475 524
rect 3527 472 3541 524
rect 3461 458 3541 472
rect 4017 524 4097 538
rect 4017 472 4031 524
rect 4083 472 4097 524
rect 4017 458 4097 472
rect 4492 524 4572 538
rect 4492 472 4506 524
rect 4558 472 4572 524
rect 4492 458 4572 472
rect 4920 440 4980 1038
rect 5076 1098 5156 1108
rect 5206 1098 5266 1214
rect 5076 1094 5266 1098
rect 5076 1042 5090 1094
rect 5142 1042 5266 1094
rect 5076 1038 5266 1042
rect 5076 1028 5156 1038
rect 5206 440 5266 1038
rect 5300 1098 5380 1108
rect 5662 1098 5722 1214
rect 5300 1094 5722 1098
rect 5300 1042 5314 1094
rect 5366 1042 5722 1094
rect 5300 1038 5722 1042
rect 5300 1028 5380 1038
rect 97 308 177 322
rect 97 256 111 308
rect 163 256 177 308
rect 97 242 177 256
rect 383 308 463 322
rect 383 256 397 308
rect 449 256 463 308
rect 4971 294 5215 354
rect 5260 350 5340 364
rect 5662 356 5722 1038
rect 5260 298 5274 350
rect 5326 298 5340 350
rect 5260 284 5340 298
rect 5716 308 5796 322
rect 383 242 463 256
rect 5716 256 5730 308
rect 5782 256 5796 308
rect 6 40 52 240
rect 292 40 338 240
rect 1100 40 1184 246
rect 1575 40 1659 246
rect 2050 40 2134 246
rect 2525 40 2609 246
rect 3000 40 3084 246
rect 3556 40 3640 246
rect 4112 40 4196 246
rect 4587 40 4671 246
rect 5716 242 5796 256
rect 4883 40 4929 240
rect 5625 40 5671 240
rect -100 26 6214 40
rect -100 17 923 26
rect 975 17 1398 26
rect 1450 17 1873 26
rect 1925 17 2348 26
rect 2400 17 2823 26
rect 2875 17 3379 26
rect 3431 17 3935 26
rect 3987 17 4410 26
rect 4462 17 6148 26
rect -100 -17 -80 17
rect 5994 -17 6148 17
rect -100 -26 923 -17
rect 975 -26 1398 -17
rect 1450 -26 1873 -17
rect 1925 -26 2348 -17
rect 2400 -26 2823 -17
rect 2875 -26 3379 -17
rect 3431 -26 3935 -17
rect 3987 -26 4410 -17
rect 4462 -26 6148 -17
rect 6200 -26 6214 26
rect -100 -40 6214 -26
rect 271 -440 317 -40
rect 529 -440 575 -40
rect 727 -440 773 -40
rect 885 -440 931 -40
rect 1083 -440 1129 -40
rect 1341 -440 1387 -40
rect 1558 -440 1604 -40
rect 1816 -440 1862 -40
rect 2033 -440 2079 -40
rect 2291 -440 2337 -40
rect 2508 -440 2554 -40
rect 2766 -440 2812 -40
rect 2983 -440 3029 -40
rect 3241 -440 3287 -40
rect 383 -486 463 -472
rect 383 -538 397 -486
rect 449 -538 463 -486
rect 383 -552 463 -538
rect 789 -486 869 -472
rect 789 -538 803 -486
rect 855 -538 869 -486
rect 789 -552 869 -538
rect 1195 -486 1275 -472
rect 1195 -538 1209 -486
rect 1261 -538 1275 -486
rect 1195 -552 1275 -538
rect 1670 -486 1750 -472
rect 1670 -538 1684 -486
rect 1736 -538 1750 -486
rect 1670 -552 1750 -538
rect 2145 -486 2225 -472
rect 2145 -538 2159 -486
rect 2211 -538 2225 -486
rect 2145 -552 2225 -538
rect 2620 -486 2700 -472
rect 2620 -538 2634 -486
rect 2686 -538 2700 -486
rect 2620 -552 2700 -538
rect 3095 -486 3175 -472
rect 3095 -538 3109 -486
rect 3161 -538 3175 -486
rect 3095 -552 3175 -538
rect 3439 -640 3485 -40
rect 3897 -640 3943 -40
rect 4095 -440 4141 -40
rect 4353 -440 4399 -40
rect 4570 -440 4616 -40
rect 4828 -440 4874 -40
rect 5148 -440 5194 -40
rect 5406 -440 5452 -40
rect 5604 -440 5650 -40
rect 5862 -440 5908 -40
rect 4207 -486 4287 -472
rect 4207 -538 4221 -486
rect 4273 -538 4287 -486
rect 4207 -552 4287 -538
rect 4682 -486 4762 -472
rect 4682 -538 4696 -486
rect 4748 -538 4762 -486
rect 4682 -552 4762 -538
rect 5260 -486 5340 -472
rect 5260 -538 5274 -486
rect 5326 -538 5340 -486
rect 5260 -552 5340 -538
rect 5716 -486 5796 -472
rect 5716 -538 5730 -486
rect 5782 -538 5796 -486
rect 5716 -552 5796 -538
rect 3651 -686 3731 -672
rect 3651 -738 3665 -686
rect 3717 -738 3731 -686
rect 3651 -752 3731 -738
<< via1 >>
rect 1116 2644 1168 2696
rect 1019 2166 1071 2175
rect 1494 2166 1546 2175
rect 1969 2166 2021 2175
rect 2444 2166 2496 2175
rect 2919 2166 2971 2175
rect 3475 2166 3527 2175
rect 4031 2166 4083 2175
rect 4506 2166 4558 2175
rect 1019 2132 1071 2166
rect 1494 2132 1546 2166
rect 1969 2132 2021 2166
rect 2444 2132 2496 2166
rect 2919 2132 2971 2166
rect 3475 2132 3527 2166
rect 4031 2132 4083 2166
rect 4506 2132 4558 2166
rect 1019 2123 1071 2132
rect 1494 2123 1546 2132
rect 1969 2123 2021 2132
rect 2444 2123 2496 2132
rect 2919 2123 2971 2132
rect 3475 2123 3527 2132
rect 4031 2123 4083 2132
rect 4506 2123 4558 2132
rect 6148 2123 6200 2175
rect 923 1735 975 1787
rect 1398 1735 1450 1787
rect 1873 1735 1925 1787
rect 2348 1735 2400 1787
rect 2823 1735 2875 1787
rect 3379 1735 3431 1787
rect 3935 1735 3987 1787
rect 4410 1735 4462 1787
rect 1116 1506 1168 1558
rect 111 1313 163 1365
rect 397 1313 449 1365
rect 1209 1313 1261 1365
rect 1684 1313 1736 1365
rect 2159 1313 2211 1365
rect 2634 1313 2686 1365
rect 3109 1313 3161 1365
rect 3665 1313 3717 1365
rect 4221 1313 4273 1365
rect 4696 1313 4748 1365
rect 4988 1313 5040 1365
rect 5274 1313 5326 1365
rect 5730 1313 5782 1365
rect -73 1042 -21 1094
rect 151 1042 203 1094
rect 437 1042 489 1094
rect 1249 1042 1301 1094
rect 1724 1042 1776 1094
rect 2199 1042 2251 1094
rect 2674 1042 2726 1094
rect 3149 1042 3201 1094
rect 3705 1042 3757 1094
rect 4261 1042 4313 1094
rect 4804 1042 4856 1094
rect 1209 852 1261 904
rect 1684 852 1736 904
rect 2159 852 2211 904
rect 2634 852 2686 904
rect 3109 852 3161 904
rect 3665 852 3717 904
rect 4221 852 4273 904
rect 4696 852 4748 904
rect 1116 701 1168 753
rect 1019 472 1071 524
rect 1494 472 1546 524
rect 1969 472 2021 524
rect 2444 472 2496 524
rect 2919 472 2971 524
rect 3475 472 3527 524
rect 4031 472 4083 524
rect 4506 472 4558 524
rect 5090 1042 5142 1094
rect 5314 1042 5366 1094
rect 111 256 163 308
rect 397 256 449 308
rect 5274 298 5326 350
rect 5730 256 5782 308
rect 923 17 975 26
rect 1398 17 1450 26
rect 1873 17 1925 26
rect 2348 17 2400 26
rect 2823 17 2875 26
rect 3379 17 3431 26
rect 3935 17 3987 26
rect 4410 17 4462 26
rect 923 -17 975 17
rect 1398 -17 1450 17
rect 1873 -17 1925 17
rect 2348 -17 2400 17
rect 2823 -17 2875 17
rect 3379 -17 3431 17
rect 3935 -17 3987 17
rect 4410 -17 4462 17
rect 923 -26 975 -17
rect 1398 -26 1450 -17
rect 1873 -26 1925 -17
rect 2348 -26 2400 -17
rect 2823 -26 2875 -17
rect 3379 -26 3431 -17
rect 3935 -26 3987 -17
rect 4410 -26 4462 -17
rect 6148 -26 6200 26
rect 397 -538 449 -486
rect 803 -538 855 -486
rect 1209 -538 1261 -486
rect 1684 -538 1736 -486
rect 2159 -538 2211 -486
rect 2634 -538 2686 -486
rect 3109 -538 3161 -486
rect 4221 -538 4273 -486
rect 4696 -538 4748 -486
rect 5274 -538 5326 -486
rect 5730 -538 5782 -486
rect 3665 -738 3717 -686
<< metal2 >>
rect -107 4090 13 4118
rect -107 4026 -79 4090
rect -15 4078 13 4090
rect -15 4038 6354 4078
rect -15 4026 13 4038
rect -107 3998 13 4026
rect 4770 3930 4890 3958
rect 4770 3918 4798 3930
rect 363 3878 4798 3918
rect 403 1379 443 3878
rect 4770 3866 4798 3878
rect 4862 3866 4890 3930
rect 4770 3838 4890 3866
rect 1175 3718 6354 3758
rect 1102 2696 1182 2710
rect 1102 2644 1116 2696
rect 1168 2644 1182 2696
rect 1102 2630 1182 2644
rect 1005 2175 1085 2189
rect 1005 2123 1019 2175
rect 1071 2123 1085 2175
rect 1005 2109 1085 2123
rect 909 1787 989 1801
rect 909 1735 923 1787
rect 975 1735 989 1787
rect 909 1721 989 1735
rect 97 1365 177 1379
rect 97 1313 111 1365
rect 163 1313 177 1365
rect 97 1299 177 1313
rect 383 1365 463 1379
rect 383 1313 397 1365
rect 449 1313 463 1365
rect 383 1299 463 1313
rect -107 1100 13 1128
rect -107 1036 -79 1100
rect -15 1036 13 1100
rect -107 1008 13 1036
rect 117 1108 157 1299
rect 403 1108 443 1299
rect 117 1094 217 1108
rect 117 1042 151 1094
rect 203 1042 217 1094
rect 117 1028 217 1042
rect 403 1094 503 1108
rect 403 1042 437 1094
rect 489 1042 503 1094
rect 403 1028 503 1042
rect 117 322 157 1028
rect 403 322 443 1028
rect 97 308 177 322
rect 97 256 111 308
rect 163 256 177 308
rect 97 242 177 256
rect 383 308 463 322
rect 383 256 397 308
rect 449 256 463 308
rect 383 242 463 256
rect 403 -472 443 242
rect 929 40 969 1721
rect 1025 538 1065 2109
rect 1122 1572 1162 2630
rect 1102 1558 1182 1572
rect 1102 1506 1116 1558
rect 1168 1506 1182 1558
rect 1102 1492 1182 1506
rect 1215 1379 1255 3718
rect 1650 3558 6354 3598
rect 1480 2175 1560 2189
rect 1480 2123 1494 2175
rect 1546 2123 1560 2175
rect 1480 2109 1560 2123
rect 1384 1787 1464 1801
rect 1384 1735 1398 1787
rect 1450 1735 1464 1787
rect 1384 1721 1464 1735
rect 1195 1365 1275 1379
rect 1195 1313 1209 1365
rect 1261 1313 1275 1365
rect 1195 1299 1275 1313
rect 1215 1108 1255 1299
rect 1215 1094 1315 1108
rect 1215 1042 1249 1094
rect 1301 1042 1315 1094
rect 1215 1028 1315 1042
rect 1215 918 1255 1028
rect 1195 904 1275 918
rect 1195 852 1209 904
rect 1261 852 1275 904
rect 1195 838 1275 852
rect 1102 753 1182 767
rect 1102 701 1116 753
rect 1168 701 1182 753
rect 1102 687 1182 701
rect 1005 524 1085 538
rect 1005 472 1019 524
rect 1071 472 1085 524
rect 1005 458 1085 472
rect 909 26 989 40
rect 909 -26 923 26
rect 975 -26 989 26
rect 909 -40 989 -26
rect 1122 -100 1162 687
rect 809 -140 1162 -100
rect 809 -472 849 -140
rect 1215 -472 1255 838
rect 1404 40 1444 1721
rect 1500 538 1540 2109
rect 1690 1379 1730 3558
rect 3075 3398 6354 3438
rect 1955 2175 2035 2189
rect 1955 2123 1969 2175
rect 2021 2123 2035 2175
rect 1955 2109 2035 2123
rect 2430 2175 2510 2189
rect 2430 2123 2444 2175
rect 2496 2123 2510 2175
rect 2430 2109 2510 2123
rect 2905 2175 2985 2189
rect 2905 2123 2919 2175
rect 2971 2123 2985 2175
rect 2905 2109 2985 2123
rect 1859 1787 1939 1801
rect 1859 1735 1873 1787
rect 1925 1735 1939 1787
rect 1859 1721 1939 1735
rect 1670 1365 1750 1379
rect 1670 1313 1684 1365
rect 1736 1313 1750 1365
rect 1670 1299 1750 1313
rect 1690 1108 1730 1299
rect 1690 1094 1790 1108
rect 1690 1042 1724 1094
rect 1776 1042 1790 1094
rect 1690 1028 1790 1042
rect 1690 918 1730 1028
rect 1670 904 1750 918
rect 1670 852 1684 904
rect 1736 852 1750 904
rect 1670 838 1750 852
rect 1480 524 1560 538
rect 1480 472 1494 524
rect 1546 472 1560 524
rect 1480 458 1560 472
rect 1384 26 1464 40
rect 1384 -26 1398 26
rect 1450 -26 1464 26
rect 1384 -40 1464 -26
rect 1690 -472 1730 838
rect 1879 40 1919 1721
rect 1975 538 2015 2109
rect 2334 1787 2414 1801
rect 2334 1735 2348 1787
rect 2400 1735 2414 1787
rect 2334 1721 2414 1735
rect 2145 1365 2225 1379
rect 2145 1313 2159 1365
rect 2211 1313 2225 1365
rect 2145 1299 2225 1313
rect 2165 1108 2205 1299
rect 2165 1094 2265 1108
rect 2165 1042 2199 1094
rect 2251 1042 2265 1094
rect 2165 1028 2265 1042
rect 2165 918 2205 1028
rect 2145 904 2225 918
rect 2145 852 2159 904
rect 2211 852 2225 904
rect 2145 838 2225 852
rect 1955 524 2035 538
rect 1955 472 1969 524
rect 2021 472 2035 524
rect 1955 458 2035 472
rect 1859 26 1939 40
rect 1859 -26 1873 26
rect 1925 -26 1939 26
rect 1859 -40 1939 -26
rect 2165 -472 2205 838
rect 2354 40 2394 1721
rect 2450 538 2490 2109
rect 2809 1787 2889 1801
rect 2809 1735 2823 1787
rect 2875 1735 2889 1787
rect 2809 1721 2889 1735
rect 2620 1365 2700 1379
rect 2620 1313 2634 1365
rect 2686 1313 2700 1365
rect 2620 1299 2700 1313
rect 2640 1108 2680 1299
rect 2640 1094 2740 1108
rect 2640 1042 2674 1094
rect 2726 1042 2740 1094
rect 2640 1028 2740 1042
rect 2640 918 2680 1028
rect 2620 904 2700 918
rect 2620 852 2634 904
rect 2686 852 2700 904
rect 2620 838 2700 852
rect 2430 524 2510 538
rect 2430 472 2444 524
rect 2496 472 2510 524
rect 2430 458 2510 472
rect 2334 26 2414 40
rect 2334 -26 2348 26
rect 2400 -26 2414 26
rect 2334 -40 2414 -26
rect 2640 -472 2680 838
rect 2829 40 2869 1721
rect 2925 538 2965 2109
rect 3115 1379 3155 3398
rect 3631 3238 6354 3278
rect 3461 2175 3541 2189
rect 3461 2123 3475 2175
rect 3527 2123 3541 2175
rect 3461 2109 3541 2123
rect 3365 1787 3445 1801
rect 3365 1735 3379 1787
rect 3431 1735 3445 1787
rect 3365 1721 3445 1735
rect 3095 1365 3175 1379
rect 3095 1313 3109 1365
rect 3161 1313 3175 1365
rect 3095 1299 3175 1313
rect 3115 1108 3155 1299
rect 3115 1094 3215 1108
rect 3115 1042 3149 1094
rect 3201 1042 3215 1094
rect 3115 1028 3215 1042
rect 3115 918 3155 1028
rect 3095 904 3175 918
rect 3095 852 3109 904
rect 3161 852 3175 904
rect 3095 838 3175 852
rect 2905 524 2985 538
rect 2905 472 2919 524
rect 2971 472 2985 524
rect 2905 458 2985 472
rect 2809 26 2889 40
rect 2809 -26 2823 26
rect 2875 -26 2889 26
rect 2809 -40 2889 -26
rect 3115 -472 3155 838
rect 3385 40 3425 1721
rect 3481 538 3521 2109
rect 3671 1379 3711 3238
rect 4187 3078 6354 3118
rect 4017 2175 4097 2189
rect 4017 2123 4031 2175
rect 4083 2123 4097 2175
rect 4017 2109 4097 2123
rect 3921 1787 4001 1801
rect 3921 1735 3935 1787
rect 3987 1735 4001 1787
rect 3921 1721 4001 1735
rect 3651 1365 3731 1379
rect 3651 1313 3665 1365
rect 3717 1313 3731 1365
rect 3651 1299 3731 1313
rect 3671 1108 3711 1299
rect 3671 1094 3771 1108
rect 3671 1042 3705 1094
rect 3757 1042 3771 1094
rect 3671 1028 3771 1042
rect 3671 918 3711 1028
rect 3651 904 3731 918
rect 3651 852 3665 904
rect 3717 852 3731 904
rect 3651 838 3731 852
rect 3461 524 3541 538
rect 3461 472 3475 524
rect 3527 472 3541 524
rect 3461 458 3541 472
rect 3365 26 3445 40
rect 3365 -26 3379 26
rect 3431 -26 3445 26
rect 3365 -40 3445 -26
rect 383 -486 463 -472
rect 383 -538 397 -486
rect 449 -538 463 -486
rect 383 -552 463 -538
rect 789 -486 869 -472
rect 789 -538 803 -486
rect 855 -538 869 -486
rect 789 -552 869 -538
rect 1195 -486 1275 -472
rect 1195 -538 1209 -486
rect 1261 -538 1275 -486
rect 1195 -552 1275 -538
rect 1670 -486 1750 -472
rect 1670 -538 1684 -486
rect 1736 -538 1750 -486
rect 1670 -552 1750 -538
rect 2145 -486 2225 -472
rect 2145 -538 2159 -486
rect 2211 -538 2225 -486
rect 2145 -552 2225 -538
rect 2620 -486 2700 -472
rect 2620 -538 2634 -486
rect 2686 -538 2700 -486
rect 2620 -552 2700 -538
rect 3095 -486 3175 -472
rect 3095 -538 3109 -486
rect 3161 -538 3175 -486
rect 3095 -552 3175 -538
rect 3671 -672 3711 838
rect 3941 40 3981 1721
rect 4037 538 4077 2109
rect 4227 1379 4267 3078
rect 5056 2970 5176 2998
rect 5056 2958 5084 2970
rect 4662 2918 5084 2958
rect 4492 2175 4572 2189
rect 4492 2123 4506 2175
rect 4558 2123 4572 2175
rect 4492 2109 4572 2123
rect 4396 1787 4476 1801
rect 4396 1735 4410 1787
rect 4462 1735 4476 1787
rect 4396 1721 4476 1735
rect 4207 1365 4287 1379
rect 4207 1313 4221 1365
rect 4273 1313 4287 1365
rect 4207 1299 4287 1313
rect 4227 1108 4267 1299
rect 4227 1094 4327 1108
rect 4227 1042 4261 1094
rect 4313 1042 4327 1094
rect 4227 1028 4327 1042
rect 4227 918 4267 1028
rect 4207 904 4287 918
rect 4207 852 4221 904
rect 4273 852 4287 904
rect 4207 838 4287 852
rect 4017 524 4097 538
rect 4017 472 4031 524
rect 4083 472 4097 524
rect 4017 458 4097 472
rect 3921 26 4001 40
rect 3921 -26 3935 26
rect 3987 -26 4001 26
rect 3921 -40 4001 -26
rect 4227 -472 4267 838
rect 4416 40 4456 1721
rect 4512 538 4552 2109
rect 4702 1379 4742 2918
rect 5056 2906 5084 2918
rect 5148 2906 5176 2970
rect 5056 2878 5176 2906
rect 5696 2758 6354 2798
rect 5736 1379 5776 2758
rect 6134 2175 6354 2189
rect 6134 2123 6148 2175
rect 6200 2123 6354 2175
rect 6134 2109 6354 2123
rect 4682 1365 4762 1379
rect 4682 1313 4696 1365
rect 4748 1313 4762 1365
rect 4682 1299 4762 1313
rect 4974 1365 5054 1379
rect 4974 1313 4988 1365
rect 5040 1359 5054 1365
rect 5260 1365 5340 1379
rect 5260 1359 5274 1365
rect 5040 1319 5274 1359
rect 5040 1313 5054 1319
rect 4974 1299 5054 1313
rect 5260 1313 5274 1319
rect 5326 1313 5340 1365
rect 5260 1299 5340 1313
rect 5716 1365 5796 1379
rect 5716 1313 5730 1365
rect 5782 1313 5796 1365
rect 5716 1299 5796 1313
rect 4702 918 4742 1299
rect 4770 1100 4890 1128
rect 4770 1036 4798 1100
rect 4862 1036 4890 1100
rect 4770 1008 4890 1036
rect 5056 1100 5176 1128
rect 5056 1036 5084 1100
rect 5148 1036 5176 1100
rect 5056 1008 5176 1036
rect 5280 1108 5320 1299
rect 5280 1094 5380 1108
rect 5280 1042 5314 1094
rect 5366 1042 5380 1094
rect 5280 1028 5380 1042
rect 4682 904 4762 918
rect 4682 852 4696 904
rect 4748 852 4762 904
rect 4682 838 4762 852
rect 4492 524 4572 538
rect 4492 472 4506 524
rect 4558 472 4572 524
rect 4492 458 4572 472
rect 4396 26 4476 40
rect 4396 -26 4410 26
rect 4462 -26 4476 26
rect 4396 -40 4476 -26
rect 4702 -472 4742 838
rect 5280 364 5320 1028
rect 5260 350 5340 364
rect 5260 298 5274 350
rect 5326 298 5340 350
rect 5736 322 5776 1299
rect 5260 284 5340 298
rect 5716 308 5796 322
rect 5280 -472 5320 284
rect 5716 256 5730 308
rect 5782 256 5796 308
rect 5716 242 5796 256
rect 5736 -472 5776 242
rect 6134 26 6354 40
rect 6134 -26 6148 26
rect 6200 -26 6354 26
rect 6134 -40 6354 -26
rect 4207 -486 4287 -472
rect 4207 -538 4221 -486
rect 4273 -538 4287 -486
rect 4207 -552 4287 -538
rect 4682 -486 4762 -472
rect 4682 -538 4696 -486
rect 4748 -538 4762 -486
rect 4682 -552 4762 -538
rect 5260 -486 5340 -472
rect 5260 -538 5274 -486
rect 5326 -538 5340 -486
rect 5260 -552 5340 -538
rect 5716 -486 5796 -472
rect 5716 -538 5730 -486
rect 5782 -538 5796 -486
rect 5716 -552 5796 -538
rect 3651 -686 3731 -672
rect 3651 -738 3665 -686
rect 3717 -738 3731 -686
rect 3651 -752 3731 -738
<< via2 >>
rect -79 4026 -15 4090
rect 4798 3866 4862 3930
rect -79 1094 -15 1100
rect -79 1042 -73 1094
rect -73 1042 -21 1094
rect -21 1042 -15 1094
rect -79 1036 -15 1042
rect 5084 2906 5148 2970
rect 4798 1094 4862 1100
rect 4798 1042 4804 1094
rect 4804 1042 4856 1094
rect 4856 1042 4862 1094
rect 4798 1036 4862 1042
rect 5084 1094 5148 1100
rect 5084 1042 5090 1094
rect 5090 1042 5142 1094
rect 5142 1042 5148 1094
rect 5084 1036 5148 1042
<< metal3 >>
rect -107 4090 13 4118
rect -107 4026 -79 4090
rect -15 4026 13 4090
rect -107 3998 13 4026
rect -77 1128 -17 3998
rect 4770 3930 4890 3958
rect 4770 3866 4798 3930
rect 4862 3866 4890 3930
rect 4770 3838 4890 3866
rect 4800 1128 4860 3838
rect 5056 2970 5176 2998
rect 5056 2906 5084 2970
rect 5148 2906 5176 2970
rect 5056 2878 5176 2906
rect 5086 1128 5146 2878
rect -107 1100 13 1128
rect -107 1036 -79 1100
rect -15 1036 13 1100
rect -107 1008 13 1036
rect 4770 1100 4890 1128
rect 4770 1036 4798 1100
rect 4862 1036 4890 1100
rect 4770 1008 4890 1036
rect 5056 1100 5176 1128
rect 5056 1036 5084 1100
rect 5148 1036 5176 1100
rect 5056 1008 5176 1036
use sky130_fd_pr__nfet_01v8_YUWJQV  XMC_ad1
timestamp 0
transform 1 0 1235 0 -1 -371
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_YUWJQV  XMC_ad2
timestamp 0
transform 1 0 1710 0 -1 -371
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_YUWJQV  XMC_ad3
timestamp 0
transform 1 0 2185 0 -1 -371
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_YUWJQV  XMC_a
timestamp 0
transform 1 0 423 0 -1 -371
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_YUWJQV  XMC_b2n
timestamp 0
transform 1 0 4247 0 -1 -371
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_3MDHQM  XMC_b2
timestamp 0
transform 1 0 3691 0 -1 -471
box -258 -257 258 257
use sky130_fd_pr__nfet_01v8_YUWJQV  XMC_bn
timestamp 0
transform 1 0 3135 0 -1 -371
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_YUWJQV  XMC_b
timestamp 0
transform 1 0 2660 0 -1 -371
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_YUWJQV  XMC_cd
timestamp 0
transform 1 0 4722 0 -1 -371
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_35FXM2  XMC_nn1
timestamp 0
transform 1 0 829 0 -1 -371
box -108 -157 108 157
use sky130_fd_pr__pfet_01v8_7MZNH2  XMC_np1
timestamp 0
transform 1 0 1142 0 1 2525
box -144 -198 144 164
use sky130_fd_pr__nfet_01v8_YUWJQV  XMC_s
timestamp 0
transform 1 0 5756 0 -1 -371
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_YUWJQV  XMC_sb
timestamp 0
transform 1 0 5300 0 -1 -371
box -158 -157 158 157
use sky130_fd_pr__nfet_01v8_PAEEMF  XMNA1
timestamp 0
transform 1 0 5236 0 1 355
box -73 -141 73 141
use sky130_fd_pr__nfet_01v8_PAEEMF  XMNA2
timestamp 0
transform 1 0 4950 0 1 355
box -73 -141 73 141
use sky130_fd_pr__nfet_01v8_QZED9V  XMNd1
timestamp 0
transform 1 0 1171 0 1 909
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_QZED9V  XMNd2
timestamp 0
transform 1 0 1646 0 1 909
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_QZED9V  XMNd3
timestamp 0
transform 1 0 2121 0 1 909
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_QZED9V  XMNd4
timestamp 0
transform 1 0 2596 0 1 909
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_QZED9V  XMNd5
timestamp 0
transform 1 0 3071 0 1 909
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_QZED9V  XMNd6
timestamp 0
transform 1 0 3627 0 1 909
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_QZED9V  XMNd7
timestamp 0
transform 1 0 4183 0 1 909
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_QZED9V  XMNd8
timestamp 0
transform 1 0 4658 0 1 909
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_QZED9V  XMNi1
timestamp 0
transform 1 0 73 0 1 313
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_QZED9V  XMNi2
timestamp 0
transform 1 0 359 0 1 313
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_QZED9V  XMNi8
timestamp 0
transform 1 0 5692 0 1 313
box -73 -99 73 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNs1
timestamp 0
transform 0 -1 1111 1 0 498
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNs2
timestamp 0
transform 0 -1 1586 1 0 498
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNs3
timestamp 0
transform 0 -1 2061 1 0 498
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNs4
timestamp 0
transform 0 -1 2536 1 0 498
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNs5
timestamp 0
transform 0 -1 3011 1 0 498
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNs6
timestamp 0
transform 0 -1 3567 1 0 498
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNs7
timestamp 0
transform 0 -1 4123 1 0 498
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNs8
timestamp 0
transform 0 -1 4598 1 0 498
box -258 -99 258 99
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPA1
timestamp 0
transform 1 0 4950 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPA2
timestamp 0
transform 1 0 5236 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPd1
timestamp 0
transform 1 0 1171 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPd2
timestamp 0
transform 1 0 1646 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPd3
timestamp 0
transform 1 0 2121 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPd4
timestamp 0
transform 1 0 2596 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPd5
timestamp 0
transform 1 0 3071 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPd6
timestamp 0
transform 1 0 3627 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPd7
timestamp 0
transform 1 0 4183 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPd8
timestamp 0
transform 1 0 4658 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPi1
timestamp 0
transform 1 0 73 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPi2
timestamp 0
transform 1 0 359 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPi8
timestamp 0
transform 1 0 5692 0 -1 1303
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPs1
timestamp 0
transform 0 -1 1061 -1 0 1761
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPs2
timestamp 0
transform 0 -1 1536 -1 0 1761
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPs3
timestamp 0
transform 0 -1 2011 -1 0 1761
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPs4
timestamp 0
transform 0 -1 2486 -1 0 1761
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPs5
timestamp 0
transform 0 -1 2961 -1 0 1761
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPs6
timestamp 0
transform 0 -1 3517 -1 0 1761
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPs7
timestamp 0
transform 0 -1 4073 -1 0 1761
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPs8
timestamp 0
transform 0 -1 4548 -1 0 1761
box -294 -182 294 148
<< labels >>
flabel metal2 4810 3878 4890 3918 0 FreeSans 320 0 0 0 a
flabel metal2 5096 2918 5176 2958 0 FreeSans 320 0 0 0 cd
flabel metal2 6274 2109 6354 2189 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 6274 -40 6354 40 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 6274 4038 6354 4078 0 FreeSans 320 0 0 0 clk
port 3 nsew
flabel metal2 6274 3718 6354 3758 0 FreeSans 320 0 0 0 ad1
port 4 nsew
flabel metal2 6274 3558 6354 3598 0 FreeSans 320 0 0 0 ad2
port 5 nsew
flabel metal2 6274 3398 6354 3438 0 FreeSans 320 0 0 0 bn
port 6 nsew
flabel metal2 6274 3238 6354 3278 0 FreeSans 320 0 0 0 b2
port 7 nsew
flabel metal2 6274 3078 6354 3118 0 FreeSans 320 0 0 0 b2n
port 8 nsew
flabel metal2 6274 2758 6354 2798 0 FreeSans 320 0 0 0 s
port 9 nsew
<< properties >>
string hk_ports vdd 10.745 vss 0 clk 20.29 ad1 18.689999999999998 ad2 17.889999999999997 bn 17.089999999999996 b2 16.29 b2n 15.489999999999997 s 13.889999999999997
string hk_xb 31.76999999999999
<< end >>
