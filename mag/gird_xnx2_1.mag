magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 1510 1126
<< pwell >>
rect 0 0 1472 544
<< ndiff >>
rect 253 269 413 399
rect 551 269 732 399
rect 797 269 978 399
rect 1156 269 1439 399
<< pdiff >>
rect 33 689 193 819
rect 253 689 413 889
rect 551 689 732 889
rect 797 689 978 889
rect 1054 689 1214 889
<< poly >>
rect 86 477 140 611
rect 98 611 128 845
rect 306 477 360 611
rect 318 243 348 477
rect 318 611 348 915
rect 602 477 656 611
rect 614 243 644 477
rect 614 611 644 915
rect 848 477 902 611
rect 860 243 890 477
rect 860 611 890 915
rect 1107 477 1161 611
rect 1119 611 1149 915
rect 1209 477 1263 611
rect 1221 243 1251 477
rect 1334 477 1388 611
rect 1346 243 1376 477
<< scnfet >>
rect 318 269 348 399
rect 614 269 644 399
rect 860 269 890 399
rect 1221 269 1251 399
rect 1346 269 1376 399
<< scpfet >>
rect 98 689 128 819
rect 318 689 348 889
rect 614 689 644 889
rect 860 689 890 889
rect 1119 689 1149 889
<< ndiffc >>
rect 265 289 299 323
rect 265 357 299 391
rect 367 289 401 323
rect 367 357 401 391
rect 563 289 597 323
rect 563 357 597 391
rect 686 289 720 323
rect 686 357 720 391
rect 809 289 843 323
rect 809 357 843 391
rect 932 289 966 323
rect 932 357 966 391
rect 1168 289 1202 323
rect 1168 357 1202 391
rect 1270 289 1304 323
rect 1270 357 1304 391
rect 1393 289 1427 323
rect 1393 357 1427 391
<< pdiffc >>
rect 45 697 79 731
rect 45 765 79 799
rect 147 697 181 731
rect 147 765 181 799
rect 265 697 299 731
rect 265 765 299 799
rect 265 833 299 867
rect 367 697 401 731
rect 367 765 401 799
rect 367 833 401 867
rect 563 697 597 731
rect 563 765 597 799
rect 563 833 597 867
rect 686 697 720 731
rect 686 765 720 799
rect 686 833 720 867
rect 809 697 843 731
rect 809 765 843 799
rect 809 833 843 867
rect 932 697 966 731
rect 932 765 966 799
rect 932 833 966 867
rect 1066 697 1100 731
rect 1066 765 1100 799
rect 1066 833 1100 867
rect 1168 697 1202 731
rect 1168 765 1202 799
rect 1168 833 1202 867
<< polycont >>
rect 96 493 130 527
rect 96 561 130 595
rect 316 493 350 527
rect 316 561 350 595
rect 612 493 646 527
rect 612 561 646 595
rect 858 493 892 527
rect 858 561 892 595
rect 1117 493 1151 527
rect 1117 561 1151 595
rect 1219 493 1253 527
rect 1219 561 1253 595
rect 1344 493 1378 527
rect 1344 561 1378 595
<< locali >>
rect 0 -17 1472 51
rect 0 1037 1472 1105
rect 45 681 79 867
rect 80 493 146 561
rect 80 561 366 595
rect 147 425 299 459
rect 147 681 181 1037
rect 205 289 299 323
rect 265 273 299 289
rect 265 323 299 425
rect 265 681 299 1037
rect 300 493 366 561
rect 367 51 401 407
rect 367 681 401 697
rect 367 697 499 731
rect 367 731 401 883
rect 465 153 597 187
rect 465 187 499 323
rect 465 493 646 527
rect 465 833 597 867
rect 563 187 597 407
rect 563 681 597 833
rect 563 867 597 883
rect 612 477 646 493
rect 612 527 646 611
rect 686 153 843 187
rect 686 273 720 561
rect 686 561 892 595
rect 686 595 720 883
rect 809 187 843 407
rect 809 681 843 883
rect 858 477 892 561
rect 858 595 892 611
rect 932 273 966 697
rect 932 697 1026 731
rect 932 731 966 883
rect 1066 357 1100 493
rect 1066 493 1167 527
rect 1066 681 1100 1037
rect 1101 527 1167 595
rect 1168 273 1202 459
rect 1168 681 1202 833
rect 1168 833 1304 867
rect 1168 867 1202 901
rect 1168 901 1427 935
rect 1203 493 1269 561
rect 1203 561 1378 595
rect 1270 51 1304 407
rect 1270 595 1304 731
rect 1344 477 1378 561
rect 1344 595 1378 611
rect 1393 153 1427 407
rect 1393 765 1427 901
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 45 697 79 731
rect 45 833 79 867
rect 121 -17 155 17
rect 121 1071 155 1105
rect 147 425 181 459
rect 147 561 181 595
rect 213 -17 247 17
rect 213 1071 247 1105
rect 265 425 299 459
rect 265 561 299 595
rect 305 -17 339 17
rect 305 1071 339 1105
rect 367 697 401 731
rect 397 -17 431 17
rect 397 1071 431 1105
rect 465 153 499 187
rect 465 289 499 323
rect 465 493 499 527
rect 465 697 499 731
rect 465 833 499 867
rect 489 -17 523 17
rect 489 1071 523 1105
rect 563 153 597 187
rect 563 493 597 527
rect 563 833 597 867
rect 581 -17 615 17
rect 581 1071 615 1105
rect 673 -17 707 17
rect 673 1071 707 1105
rect 686 153 720 187
rect 765 -17 799 17
rect 765 1071 799 1105
rect 809 153 843 187
rect 809 697 843 731
rect 809 833 843 867
rect 857 -17 891 17
rect 857 1071 891 1105
rect 932 289 966 323
rect 932 425 966 459
rect 949 -17 983 17
rect 949 1071 983 1105
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
rect 1066 357 1100 391
rect 1066 493 1100 527
rect 1133 -17 1167 17
rect 1133 1071 1167 1105
rect 1168 289 1202 323
rect 1168 425 1202 459
rect 1225 -17 1259 17
rect 1225 1071 1259 1105
rect 1270 561 1304 595
rect 1270 697 1304 731
rect 1317 -17 1351 17
rect 1317 1071 1351 1105
rect 1393 153 1427 187
rect 1393 289 1427 323
rect 1393 765 1427 799
rect 1393 901 1427 935
rect 1409 -17 1443 17
rect 1409 1071 1443 1105
<< metal1 >>
rect 0 -62 1472 62
rect 0 1026 1472 1150
rect 33 691 91 737
rect 33 827 91 873
rect 48 156 1301 184
rect 48 184 76 691
rect 48 737 76 827
rect 135 419 193 428
rect 135 428 398 456
rect 135 456 193 465
rect 135 555 193 564
rect 135 564 311 592
rect 135 592 193 601
rect 150 601 178 836
rect 150 836 1199 864
rect 253 419 311 428
rect 253 456 311 465
rect 253 555 311 564
rect 253 592 311 601
rect 268 601 296 836
rect 355 691 413 700
rect 355 700 511 728
rect 355 728 413 737
rect 370 456 398 691
rect 453 147 511 156
rect 453 184 511 193
rect 453 283 511 329
rect 453 487 511 496
rect 453 496 609 524
rect 453 524 511 533
rect 453 691 511 700
rect 453 728 511 737
rect 453 827 511 836
rect 453 864 511 873
rect 468 193 496 283
rect 551 147 609 156
rect 551 184 609 193
rect 551 487 609 496
rect 551 524 609 533
rect 551 827 609 836
rect 551 864 609 873
rect 566 292 978 320
rect 566 320 594 487
rect 674 147 732 156
rect 674 184 732 193
rect 797 147 855 156
rect 797 184 855 193
rect 797 691 855 737
rect 797 827 855 836
rect 797 864 855 873
rect 812 737 840 827
rect 920 283 978 292
rect 920 320 978 329
rect 920 419 978 465
rect 935 329 963 419
rect 1054 351 1112 397
rect 1054 487 1112 533
rect 1069 184 1097 351
rect 1069 397 1097 487
rect 1156 283 1214 329
rect 1156 419 1214 465
rect 1171 329 1199 419
rect 1171 465 1199 836
rect 1258 555 1316 601
rect 1258 691 1316 737
rect 1273 184 1301 555
rect 1273 601 1301 691
rect 1381 147 1439 193
rect 1381 283 1439 329
rect 1381 759 1439 805
rect 1381 895 1439 941
rect 1396 193 1424 283
rect 1396 329 1424 759
rect 1396 805 1424 895
<< labels >>
rlabel locali 96 493 130 527 0 NX
rlabel locali 45 697 79 731 0 NXN
flabel locali s 965 713 967 715 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 781 577 783 579 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 1241 849 1243 851 0 FreeSans 200 0 0 0 X
port 3 nsew signal output
flabel locali s 229 305 231 307 0 FreeSans 200 0 0 0 XN
port 4 nsew signal output
flabel metal1 s 0 -62 1472 62 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 85 63 119 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 29 901 63 935 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 1026 1472 1150 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1472 1088
string GENERATOR girdgen --template template/gird.toml --cell gird_xnx2_1
string LEFclass CORE
string LEFsite gird
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1472 544
string MASKHINTS_PSDM 0 544 1472 1088
<< end >>
