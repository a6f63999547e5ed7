magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1367 3501 1273 3541
rect -1367 2401 8238 3501
rect -1460 -617 8238 2401
rect -1380 -1300 8238 -617
rect -1380 -1320 7918 -1300
<< nwell >>
rect -200 643 6738 1141
<< psubdiff >>
rect -120 17 6658 60
rect -120 -17 -80 17
rect 6618 -17 6658 17
rect -120 -60 6658 -17
<< nsubdiff >>
rect -120 1058 6658 1101
rect -120 1024 -80 1058
rect 6618 1024 6658 1058
rect -120 981 6658 1024
<< psubdiffcont >>
rect -80 -17 6618 17
<< nsubdiffcont >>
rect -80 1024 6618 1058
<< locali >>
rect -100 1058 6638 1075
rect -100 1024 -80 1058
rect 6618 1024 6638 1058
rect -100 1007 6638 1024
rect -100 17 6638 34
rect -100 -17 -80 17
rect 6618 -17 6638 17
rect -100 -34 6638 -17
<< viali >>
rect -80 1024 6618 1058
rect -80 -17 6618 17
<< metal1 >>
rect -100 1067 6838 1081
rect -100 1058 6772 1067
rect -100 1024 -80 1058
rect 6618 1024 6772 1058
rect -100 1015 6772 1024
rect 6824 1015 6838 1067
rect -100 1001 6838 1015
rect 6 911 52 1001
rect 292 911 338 1001
rect 578 911 624 1001
rect 1234 911 1280 1001
rect 1890 911 1936 1001
rect 2546 911 2592 1001
rect 3202 911 3248 1001
rect 3858 911 3904 1001
rect 4514 911 4560 1001
rect 5170 911 5216 1001
rect 5826 911 5872 1001
rect 6112 911 6158 1001
rect 6398 911 6444 1001
rect 97 853 177 867
rect 97 801 111 853
rect 163 801 177 853
rect 97 787 177 801
rect 383 853 463 867
rect 383 801 397 853
rect 449 801 463 853
rect 383 787 463 801
rect 1039 853 1119 867
rect 1039 801 1053 853
rect 1105 801 1119 853
rect 1039 787 1119 801
rect 1695 853 1775 867
rect 1695 801 1709 853
rect 1761 801 1775 853
rect 1695 787 1775 801
rect 2351 853 2431 867
rect 2351 801 2365 853
rect 2417 801 2431 853
rect 2351 787 2431 801
rect 3007 853 3087 867
rect 3007 801 3021 853
rect 3073 801 3087 853
rect 3007 787 3087 801
rect 3663 853 3743 867
rect 3663 801 3677 853
rect 3729 801 3743 853
rect 3663 787 3743 801
rect 4319 853 4399 867
rect 4319 801 4333 853
rect 4385 801 4399 853
rect 4319 787 4399 801
rect 4975 853 5055 867
rect 4975 801 4989 853
rect 5041 801 5055 853
rect 4975 787 5055 801
rect 5631 853 5711 867
rect 5631 801 5645 853
rect 5697 801 5711 853
rect 5631 787 5711 801
rect 5917 853 5997 867
rect 5917 801 5931 853
rect 5983 801 5997 853
rect 5917 787 5997 801
rect 6203 853 6283 867
rect 6203 801 6217 853
rect 6269 801 6283 853
rect 6203 787 6283 801
rect 6489 853 6569 867
rect 6489 801 6503 853
rect 6555 801 6569 853
rect 6489 787 6569 801
rect -87 586 -7 596
rect 43 586 103 702
rect -87 582 103 586
rect -87 530 -73 582
rect -21 530 103 582
rect -87 526 103 530
rect -87 516 -7 526
rect 43 356 103 526
rect 137 586 217 596
rect 329 586 389 702
rect 137 582 389 586
rect 137 530 151 582
rect 203 530 389 582
rect 137 526 389 530
rect 137 516 217 526
rect 329 356 389 526
rect 423 586 503 596
rect 800 586 860 702
rect 423 582 860 586
rect 423 530 437 582
rect 489 530 860 582
rect 423 526 860 530
rect 423 516 503 526
rect 800 356 860 526
rect 1079 586 1159 596
rect 1456 586 1516 702
rect 1079 582 1516 586
rect 1079 530 1093 582
rect 1145 530 1516 582
rect 1079 526 1516 530
rect 1079 516 1159 526
rect 1456 356 1516 526
rect 1735 586 1815 596
rect 2112 586 2172 702
rect 1735 582 2172 586
rect 1735 530 1749 582
rect 1801 530 2172 582
rect 1735 526 2172 530
rect 1735 516 1815 526
rect 2112 356 2172 526
rect 2391 586 2471 596
rect 2768 586 2828 702
rect 2391 582 2828 586
rect 2391 530 2405 582
rect 2457 530 2828 582
rect 2391 526 2828 530
rect 2391 516 2471 526
rect 2768 356 2828 526
rect 3047 586 3127 596
rect 3424 586 3484 702
rect 3047 582 3484 586
rect 3047 530 3061 582
rect 3113 530 3484 582
rect 3047 526 3484 530
rect 3047 516 3127 526
rect 3424 356 3484 526
rect 3703 586 3783 596
rect 4080 586 4140 702
rect 3703 582 4140 586
rect 3703 530 3717 582
rect 3769 530 4140 582
rect 3703 526 4140 530
rect 3703 516 3783 526
rect 4080 356 4140 526
rect 4359 586 4439 596
rect 4736 586 4796 702
rect 4359 582 4796 586
rect 4359 530 4373 582
rect 4425 530 4796 582
rect 4359 526 4796 530
rect 4359 516 4439 526
rect 4736 356 4796 526
rect 5015 586 5095 596
rect 5392 586 5452 702
rect 5015 582 5452 586
rect 5015 530 5029 582
rect 5081 530 5452 582
rect 5015 526 5452 530
rect 5015 516 5095 526
rect 5392 356 5452 526
rect 5671 586 5751 596
rect 5863 586 5923 702
rect 5671 582 5923 586
rect 5671 530 5685 582
rect 5737 530 5923 582
rect 5671 526 5923 530
rect 5671 516 5751 526
rect 5863 440 5923 526
rect 6019 586 6099 596
rect 6149 586 6209 702
rect 6019 582 6209 586
rect 6019 530 6033 582
rect 6085 530 6209 582
rect 6019 526 6209 530
rect 6019 516 6099 526
rect 6149 440 6209 526
rect 6243 586 6323 596
rect 6435 586 6495 702
rect 6243 582 6495 586
rect 6243 530 6257 582
rect 6309 530 6495 582
rect 6243 526 6495 530
rect 6243 516 6323 526
rect 97 308 177 322
rect 97 256 111 308
rect 163 256 177 308
rect 97 242 177 256
rect 383 308 463 322
rect 383 256 397 308
rect 449 256 463 308
rect 383 242 463 256
rect 1039 308 1119 322
rect 1039 256 1053 308
rect 1105 256 1119 308
rect 1039 242 1119 256
rect 1695 308 1775 322
rect 1695 256 1709 308
rect 1761 256 1775 308
rect 1695 242 1775 256
rect 2351 308 2431 322
rect 2351 256 2365 308
rect 2417 256 2431 308
rect 2351 242 2431 256
rect 3007 308 3087 322
rect 3007 256 3021 308
rect 3073 256 3087 308
rect 3007 242 3087 256
rect 3663 308 3743 322
rect 3663 256 3677 308
rect 3729 256 3743 308
rect 3663 242 3743 256
rect 4319 308 4399 322
rect 4319 256 4333 308
rect 4385 256 4399 308
rect 4319 242 4399 256
rect 4975 308 5055 322
rect 4975 256 4989 308
rect 5041 256 5055 308
rect 4975 242 5055 256
rect 5631 308 5711 322
rect 5631 256 5645 308
rect 5697 256 5711 308
rect 5914 294 6158 354
rect 6203 350 6283 364
rect 6435 356 6495 526
rect 6203 298 6217 350
rect 6269 298 6283 350
rect 6203 284 6283 298
rect 6489 308 6569 322
rect 5631 242 5711 256
rect 6489 256 6503 308
rect 6555 256 6569 308
rect 6489 242 6569 256
rect 6 40 52 240
rect 292 40 338 240
rect 578 40 624 240
rect 1234 40 1280 240
rect 1890 40 1936 240
rect 2546 40 2592 240
rect 3202 40 3248 240
rect 3858 40 3904 240
rect 4514 40 4560 240
rect 5170 40 5216 240
rect 5826 40 5872 240
rect 6398 40 6444 240
rect -100 26 6838 40
rect -100 17 6772 26
rect -100 -17 -80 17
rect 6618 -17 6772 17
rect -100 -26 6772 -17
rect 6824 -26 6838 26
rect -100 -40 6838 -26
<< via1 >>
rect 6772 1015 6824 1067
rect 111 801 163 853
rect 397 801 449 853
rect 1053 801 1105 853
rect 1709 801 1761 853
rect 2365 801 2417 853
rect 3021 801 3073 853
rect 3677 801 3729 853
rect 4333 801 4385 853
rect 4989 801 5041 853
rect 5645 801 5697 853
rect 5931 801 5983 853
rect 6217 801 6269 853
rect 6503 801 6555 853
rect -73 530 -21 582
rect 151 530 203 582
rect 437 530 489 582
rect 1093 530 1145 582
rect 1749 530 1801 582
rect 2405 530 2457 582
rect 3061 530 3113 582
rect 3717 530 3769 582
rect 4373 530 4425 582
rect 5029 530 5081 582
rect 5685 530 5737 582
rect 6033 530 6085 582
rect 6257 530 6309 582
rect 111 256 163 308
rect 397 256 449 308
rect 1053 256 1105 308
rect 1709 256 1761 308
rect 2365 256 2417 308
rect 3021 256 3073 308
rect 3677 256 3729 308
rect 4333 256 4385 308
rect 4989 256 5041 308
rect 5645 256 5697 308
rect 6217 298 6269 350
rect 6503 256 6555 308
rect 6772 -26 6824 26
<< metal2 >>
rect -107 2253 13 2281
rect -107 2189 -79 2253
rect -15 2241 13 2253
rect -15 2201 6978 2241
rect -15 2189 13 2201
rect -107 2161 13 2189
rect 5999 2093 6119 2121
rect 5999 2081 6027 2093
rect 363 2041 6027 2081
rect 403 867 443 2041
rect 5999 2029 6027 2041
rect 6091 2081 6119 2093
rect 6091 2041 6978 2081
rect 6091 2029 6119 2041
rect 5999 2001 6119 2029
rect 1675 1881 6978 1921
rect 1715 867 1755 1881
rect 3643 1721 6978 1761
rect 3683 867 3723 1721
rect 4299 1561 6978 1601
rect 4339 867 4379 1561
rect 4955 1401 6978 1441
rect 4995 867 5035 1401
rect 6469 1241 6978 1281
rect 6509 867 6549 1241
rect 6758 1067 6978 1081
rect 6758 1015 6772 1067
rect 6824 1015 6978 1067
rect 6758 1001 6978 1015
rect 97 853 177 867
rect 97 801 111 853
rect 163 801 177 853
rect 97 787 177 801
rect 383 853 463 867
rect 383 801 397 853
rect 449 801 463 853
rect 383 787 463 801
rect 1039 853 1119 867
rect 1039 801 1053 853
rect 1105 801 1119 853
rect 1039 787 1119 801
rect 1695 853 1775 867
rect 1695 801 1709 853
rect 1761 801 1775 853
rect 1695 787 1775 801
rect 2351 853 2431 867
rect 2351 801 2365 853
rect 2417 801 2431 853
rect 2351 787 2431 801
rect 3007 853 3087 867
rect 3007 801 3021 853
rect 3073 801 3087 853
rect 3007 787 3087 801
rect 3663 853 3743 867
rect 3663 801 3677 853
rect 3729 801 3743 853
rect 3663 787 3743 801
rect 4319 853 4399 867
rect 4319 801 4333 853
rect 4385 801 4399 853
rect 4319 787 4399 801
rect 4975 853 5055 867
rect 4975 801 4989 853
rect 5041 801 5055 853
rect 4975 787 5055 801
rect 5631 853 5711 867
rect 5631 801 5645 853
rect 5697 801 5711 853
rect 5631 787 5711 801
rect 5917 853 5997 867
rect 5917 801 5931 853
rect 5983 847 5997 853
rect 6203 853 6283 867
rect 6203 847 6217 853
rect 5983 807 6217 847
rect 5983 801 5997 807
rect 5917 787 5997 801
rect 6203 801 6217 807
rect 6269 801 6283 853
rect 6203 787 6283 801
rect 6489 853 6569 867
rect 6489 801 6503 853
rect 6555 801 6569 853
rect 6489 787 6569 801
rect -107 588 13 616
rect -107 524 -79 588
rect -15 524 13 588
rect -107 496 13 524
rect 117 596 157 787
rect 403 596 443 787
rect 1059 596 1099 787
rect 1715 596 1755 787
rect 2371 596 2411 787
rect 3027 596 3067 787
rect 3683 596 3723 787
rect 4339 596 4379 787
rect 4995 596 5035 787
rect 5651 596 5691 787
rect 117 582 217 596
rect 117 530 151 582
rect 203 530 217 582
rect 117 516 217 530
rect 403 582 503 596
rect 403 530 437 582
rect 489 530 503 582
rect 403 516 503 530
rect 1059 582 1159 596
rect 1059 530 1093 582
rect 1145 530 1159 582
rect 1059 516 1159 530
rect 1715 582 1815 596
rect 1715 530 1749 582
rect 1801 530 1815 582
rect 1715 516 1815 530
rect 2371 582 2471 596
rect 2371 530 2405 582
rect 2457 530 2471 582
rect 2371 516 2471 530
rect 3027 582 3127 596
rect 3027 530 3061 582
rect 3113 530 3127 582
rect 3027 516 3127 530
rect 3683 582 3783 596
rect 3683 530 3717 582
rect 3769 530 3783 582
rect 3683 516 3783 530
rect 4339 582 4439 596
rect 4339 530 4373 582
rect 4425 530 4439 582
rect 4339 516 4439 530
rect 4995 582 5095 596
rect 4995 530 5029 582
rect 5081 530 5095 582
rect 4995 516 5095 530
rect 5651 582 5751 596
rect 5651 530 5685 582
rect 5737 530 5751 582
rect 5651 516 5751 530
rect 5999 588 6119 616
rect 5999 524 6027 588
rect 6091 524 6119 588
rect 117 322 157 516
rect 403 322 443 516
rect 1059 322 1099 516
rect 1715 322 1755 516
rect 2371 322 2411 516
rect 3027 322 3067 516
rect 3683 322 3723 516
rect 4339 322 4379 516
rect 4995 322 5035 516
rect 5651 322 5691 516
rect 5999 496 6119 524
rect 6223 596 6263 787
rect 6223 582 6323 596
rect 6223 530 6257 582
rect 6309 530 6323 582
rect 6223 516 6323 530
rect 6223 364 6263 516
rect 6203 350 6283 364
rect 97 308 177 322
rect 97 256 111 308
rect 163 256 177 308
rect 97 242 177 256
rect 383 308 463 322
rect 383 256 397 308
rect 449 256 463 308
rect 383 242 463 256
rect 1039 308 1119 322
rect 1039 256 1053 308
rect 1105 256 1119 308
rect 1039 242 1119 256
rect 1695 308 1775 322
rect 1695 256 1709 308
rect 1761 256 1775 308
rect 1695 242 1775 256
rect 2351 308 2431 322
rect 2351 256 2365 308
rect 2417 256 2431 308
rect 2351 242 2431 256
rect 3007 308 3087 322
rect 3007 256 3021 308
rect 3073 256 3087 308
rect 3007 242 3087 256
rect 3663 308 3743 322
rect 3663 256 3677 308
rect 3729 256 3743 308
rect 3663 242 3743 256
rect 4319 308 4399 322
rect 4319 256 4333 308
rect 4385 256 4399 308
rect 4319 242 4399 256
rect 4975 308 5055 322
rect 4975 256 4989 308
rect 5041 256 5055 308
rect 4975 242 5055 256
rect 5631 308 5711 322
rect 5631 256 5645 308
rect 5697 256 5711 308
rect 6203 298 6217 350
rect 6269 298 6283 350
rect 6509 322 6549 787
rect 6203 284 6283 298
rect 6489 308 6569 322
rect 5631 242 5711 256
rect 6489 256 6503 308
rect 6555 256 6569 308
rect 6489 242 6569 256
rect 6758 26 6978 40
rect 6758 -26 6772 26
rect 6824 -26 6978 26
rect 6758 -40 6978 -26
<< via2 >>
rect -79 2189 -15 2253
rect 6027 2029 6091 2093
rect -79 582 -15 588
rect -79 530 -73 582
rect -73 530 -21 582
rect -21 530 -15 582
rect -79 524 -15 530
rect 6027 582 6091 588
rect 6027 530 6033 582
rect 6033 530 6085 582
rect 6085 530 6091 582
rect 6027 524 6091 530
<< metal3 >>
rect -107 2253 13 2281
rect -107 2189 -79 2253
rect -15 2189 13 2253
rect -107 2161 13 2189
rect -77 616 -17 2161
rect 5999 2093 6119 2121
rect 5999 2029 6027 2093
rect 6091 2029 6119 2093
rect 5999 2001 6119 2029
rect 6029 616 6089 2001
rect -107 588 13 616
rect -107 524 -79 588
rect -15 524 13 588
rect -107 496 13 524
rect 5999 588 6119 616
rect 5999 524 6027 588
rect 6091 524 6119 588
rect 5999 496 6119 524
use sky130_fd_pr__nfet_01v8_PAEEMF  XMNA1
timestamp 0
transform 1 0 6179 0 1 355
box -73 -141 73 141
use sky130_fd_pr__nfet_01v8_PAEEMF  XMNA2
timestamp 0
transform 1 0 5893 0 1 355
box -73 -141 73 141
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNd1
timestamp 0
transform 1 0 830 0 1 313
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNd2
timestamp 0
transform 1 0 1486 0 1 313
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNd3
timestamp 0
transform 1 0 2142 0 1 313
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNd4
timestamp 0
transform 1 0 2798 0 1 313
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNd5
timestamp 0
transform 1 0 3454 0 1 313
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNd6
timestamp 0
transform 1 0 4110 0 1 313
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNd7
timestamp 0
transform 1 0 4766 0 1 313
box -258 -99 258 99
use sky130_fd_pr__nfet_01v8_3DZXRM  XMNd8
timestamp 0
transform 1 0 5422 0 1 313
box -258 -99 258 99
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
transform 1 0 6465 0 1 313
box -73 -99 73 99
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPA1
timestamp 0
transform 1 0 6179 0 -1 791
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPA2
timestamp 0
transform 1 0 5893 0 -1 791
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPd1
timestamp 0
transform 1 0 830 0 -1 791
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPd2
timestamp 0
transform 1 0 1486 0 -1 791
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPd3
timestamp 0
transform 1 0 2142 0 -1 791
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPd4
timestamp 0
transform 1 0 2798 0 -1 791
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPd5
timestamp 0
transform 1 0 3454 0 -1 791
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPd6
timestamp 0
transform 1 0 4110 0 -1 791
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPd7
timestamp 0
transform 1 0 4766 0 -1 791
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_B3CT5X  XMPd8
timestamp 0
transform 1 0 5422 0 -1 791
box -294 -182 294 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPi1
timestamp 0
transform 1 0 73 0 -1 791
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPi2
timestamp 0
transform 1 0 359 0 -1 791
box -109 -182 109 148
use sky130_fd_pr__pfet_01v8_XDSMGN  XMPi8
timestamp 0
transform 1 0 6465 0 -1 791
box -109 -182 109 148
<< labels >>
flabel metal2 6898 1001 6978 1081 0 FreeSans 320 0 0 0 vdd
port 1 nsew
flabel metal2 6898 -40 6978 40 0 FreeSans 320 0 0 0 vss
port 2 nsew
flabel metal2 6898 2201 6978 2241 0 FreeSans 320 0 0 0 clk
port 3 nsew
flabel metal2 6898 2041 6978 2081 0 FreeSans 320 0 0 0 a
port 4 nsew
flabel metal2 6898 1881 6978 1921 0 FreeSans 320 0 0 0 ad2
port 5 nsew
flabel metal2 6898 1721 6978 1761 0 FreeSans 320 0 0 0 bn
port 6 nsew
flabel metal2 6898 1561 6978 1601 0 FreeSans 320 0 0 0 b2
port 7 nsew
flabel metal2 6898 1401 6978 1441 0 FreeSans 320 0 0 0 b2n
port 8 nsew
flabel metal2 6898 1241 6978 1281 0 FreeSans 320 0 0 0 s
port 9 nsew
<< properties >>
string hk_ports vdd 5.205 vss 0 clk 11.105 a 10.305 ad2 9.504999999999999 bn 8.705 b2 7.904999999999999 b2n 7.1049999999999995 s 6.305
string hk_xb 34.89
<< end >>
