magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 1418 1126
<< pwell >>
rect 0 0 1380 544
<< ndiff >>
rect 131 269 440 399
rect 500 269 706 399
rect 844 269 1025 399
rect 1085 269 1245 399
<< pdiff >>
rect 33 689 189 889
rect 259 689 440 819
rect 500 689 706 819
rect 844 689 1025 819
rect 1187 689 1347 819
<< poly >>
rect 84 477 138 611
rect 96 611 126 915
rect 187 477 241 611
rect 199 243 229 477
rect 335 477 389 611
rect 347 243 377 477
rect 347 611 377 845
rect 576 477 630 611
rect 588 243 618 477
rect 588 611 618 845
rect 895 477 949 611
rect 907 243 937 477
rect 907 611 937 845
rect 1138 477 1192 611
rect 1150 243 1180 477
rect 1240 477 1294 611
rect 1252 611 1282 845
<< scnfet >>
rect 199 269 229 399
rect 347 269 377 399
rect 588 269 618 399
rect 907 269 937 399
rect 1150 269 1180 399
<< scpfet >>
rect 96 689 126 889
rect 347 689 377 819
rect 588 689 618 819
rect 907 689 937 819
rect 1252 689 1282 819
<< ndiffc >>
rect 143 289 177 323
rect 143 357 177 391
rect 271 289 305 323
rect 271 357 305 391
rect 394 289 428 323
rect 394 357 428 391
rect 512 289 546 323
rect 512 357 546 391
rect 660 289 694 323
rect 660 357 694 391
rect 856 289 890 323
rect 856 357 890 391
rect 979 289 1013 323
rect 979 357 1013 391
rect 1097 289 1131 323
rect 1097 357 1131 391
rect 1199 289 1233 323
rect 1199 357 1233 391
<< pdiffc >>
rect 45 697 79 731
rect 45 765 79 799
rect 45 833 79 867
rect 143 697 177 731
rect 143 765 177 799
rect 143 833 177 867
rect 271 697 305 731
rect 271 765 305 799
rect 394 697 428 731
rect 394 765 428 799
rect 512 697 546 731
rect 512 765 546 799
rect 660 697 694 731
rect 660 765 694 799
rect 856 697 890 731
rect 856 765 890 799
rect 979 697 1013 731
rect 979 765 1013 799
rect 1199 697 1233 731
rect 1199 765 1233 799
rect 1301 697 1335 731
rect 1301 765 1335 799
<< polycont >>
rect 94 493 128 527
rect 94 561 128 595
rect 197 493 231 527
rect 197 561 231 595
rect 345 493 379 527
rect 345 561 379 595
rect 586 493 620 527
rect 586 561 620 595
rect 905 493 939 527
rect 905 561 939 595
rect 1148 493 1182 527
rect 1148 561 1182 595
rect 1250 493 1284 527
rect 1250 561 1284 595
<< locali >>
rect 0 -17 1380 51
rect 0 1037 1380 1105
rect 45 153 177 187
rect 45 681 79 883
rect 94 289 231 323
rect 94 477 128 561
rect 94 561 305 595
rect 94 595 128 611
rect 143 187 177 289
rect 143 323 177 407
rect 143 681 177 1037
rect 197 477 231 561
rect 197 595 231 611
rect 271 51 305 407
rect 271 681 305 867
rect 345 477 379 561
rect 345 561 546 595
rect 345 595 379 611
rect 394 153 428 407
rect 394 681 428 1037
rect 512 153 694 187
rect 512 273 546 561
rect 512 681 546 935
rect 586 477 620 493
rect 586 493 939 527
rect 586 527 620 611
rect 660 187 694 357
rect 660 357 792 391
rect 660 391 694 407
rect 660 629 792 663
rect 660 663 694 765
rect 660 765 792 799
rect 660 799 694 815
rect 856 51 890 407
rect 856 681 890 1037
rect 905 477 939 493
rect 905 527 939 611
rect 979 273 1013 561
rect 979 561 1300 595
rect 979 595 1013 815
rect 979 901 1131 935
rect 1097 273 1131 459
rect 1097 765 1233 799
rect 1132 493 1198 561
rect 1199 273 1233 459
rect 1199 681 1233 765
rect 1199 799 1233 815
rect 1234 493 1300 561
rect 1301 629 1335 815
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 45 153 79 187
rect 45 697 79 731
rect 45 833 79 867
rect 121 -17 155 17
rect 121 1071 155 1105
rect 143 153 177 187
rect 143 561 177 595
rect 213 -17 247 17
rect 213 1071 247 1105
rect 271 561 305 595
rect 271 697 305 731
rect 271 833 305 867
rect 305 -17 339 17
rect 305 1071 339 1105
rect 394 153 428 187
rect 394 289 428 323
rect 394 561 428 595
rect 397 -17 431 17
rect 397 1071 431 1105
rect 489 -17 523 17
rect 489 1071 523 1105
rect 512 153 546 187
rect 512 289 546 323
rect 512 425 546 459
rect 512 561 546 595
rect 512 765 546 799
rect 512 901 546 935
rect 581 -17 615 17
rect 581 1071 615 1105
rect 660 153 694 187
rect 660 629 694 663
rect 673 -17 707 17
rect 673 1071 707 1105
rect 758 629 792 663
rect 765 -17 799 17
rect 765 1071 799 1105
rect 857 -17 891 17
rect 857 1071 891 1105
rect 949 -17 983 17
rect 949 1071 983 1105
rect 979 901 1013 935
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
rect 1097 289 1131 323
rect 1097 425 1131 459
rect 1097 765 1131 799
rect 1097 901 1131 935
rect 1133 -17 1167 17
rect 1133 1071 1167 1105
rect 1199 289 1233 323
rect 1199 425 1233 459
rect 1199 765 1233 799
rect 1225 -17 1259 17
rect 1225 1071 1259 1105
rect 1301 629 1335 663
rect 1301 765 1335 799
rect 1317 -17 1351 17
rect 1317 1071 1351 1105
<< metal1 >>
rect 0 -62 1380 62
rect 0 1026 1380 1150
rect 33 147 91 156
rect 33 156 189 184
rect 33 184 91 193
rect 33 691 91 737
rect 33 827 91 873
rect 48 193 76 691
rect 48 737 76 827
rect 131 147 189 156
rect 131 184 189 193
rect 131 555 189 564
rect 131 564 317 592
rect 131 592 189 601
rect 146 428 425 456
rect 146 456 174 555
rect 259 555 317 564
rect 259 592 317 601
rect 259 691 317 737
rect 259 827 317 873
rect 274 456 302 555
rect 274 601 302 691
rect 274 737 302 827
rect 382 147 440 193
rect 382 283 440 329
rect 382 555 440 564
rect 382 564 558 592
rect 382 592 440 601
rect 397 193 425 283
rect 397 329 425 428
rect 397 601 425 904
rect 397 904 1230 932
rect 500 147 558 156
rect 500 156 1332 184
rect 500 184 558 193
rect 500 283 558 329
rect 500 419 558 465
rect 500 555 558 564
rect 500 592 558 601
rect 500 759 558 805
rect 500 895 558 904
rect 500 932 558 941
rect 515 329 543 419
rect 515 465 543 555
rect 515 601 543 759
rect 515 805 543 895
rect 648 147 706 156
rect 648 184 706 193
rect 648 623 706 632
rect 648 632 1128 660
rect 648 660 706 669
rect 746 623 804 632
rect 746 660 804 669
rect 967 895 1025 904
rect 967 932 1025 941
rect 1085 283 1143 329
rect 1085 419 1143 465
rect 1085 759 1143 768
rect 1085 768 1245 796
rect 1085 796 1143 805
rect 1085 895 1143 904
rect 1085 932 1143 941
rect 1100 329 1128 419
rect 1100 465 1128 632
rect 1187 283 1245 329
rect 1187 419 1245 465
rect 1187 759 1245 768
rect 1187 796 1245 805
rect 1202 329 1230 419
rect 1202 465 1230 759
rect 1202 805 1230 904
rect 1289 623 1347 669
rect 1289 759 1347 805
rect 1304 184 1332 623
rect 1304 669 1332 759
<< labels >>
rlabel locali 345 493 379 527 0 M
rlabel locali 94 493 128 527 0 MN
rlabel locali 979 289 1013 323 0 SN
flabel locali s 689 781 691 783 0 FreeSans 200 0 0 0 A0
port 1 nsew signal input
flabel locali s 689 373 691 375 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 873 509 875 511 0 FreeSans 200 0 0 0 S
port 3 nsew signal input
flabel locali s 137 305 139 307 0 FreeSans 200 0 0 0 Y
port 4 nsew signal output
flabel metal1 s 0 -62 1380 62 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 85 63 119 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 29 901 63 935 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 1026 1380 1150 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1380 1088
string GENERATOR girdgen --template template/gird.toml --cell gird_mux2_1
string LEFclass CORE
string LEFsite gird
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1380 544
string MASKHINTS_PSDM 0 544 1380 1088
<< end >>
