magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 498 1126
<< pwell >>
rect 0 0 460 544
<< ndiff >>
rect 33 269 200 399
rect 260 269 427 399
<< pdiff >>
rect 33 689 200 889
rect 260 689 427 889
<< poly >>
rect 84 477 138 611
rect 96 243 126 477
rect 96 611 126 915
rect 311 477 365 611
rect 323 243 353 477
rect 323 611 353 915
<< scnfet >>
rect 96 269 126 399
rect 323 269 353 399
<< scpfet >>
rect 96 689 126 889
rect 323 689 353 889
<< ndiffc >>
rect 45 289 79 323
rect 45 357 79 391
rect 154 289 188 323
rect 154 357 188 391
rect 272 289 306 323
rect 272 357 306 391
rect 381 289 415 323
rect 381 357 415 391
<< pdiffc >>
rect 45 697 79 731
rect 45 765 79 799
rect 45 833 79 867
rect 154 697 188 731
rect 154 765 188 799
rect 154 833 188 867
rect 272 697 306 731
rect 272 765 306 799
rect 272 833 306 867
rect 381 697 415 731
rect 381 765 415 799
rect 381 833 415 867
<< polycont >>
rect 94 493 128 527
rect 94 561 128 595
rect 321 493 355 527
rect 321 561 355 595
<< locali >>
rect 0 -17 460 51
rect 0 1037 460 1105
rect 45 51 79 407
rect 45 681 79 1037
rect 94 477 128 493
rect 94 493 355 527
rect 94 527 128 561
rect 94 561 415 595
rect 94 595 128 611
rect 154 153 306 187
rect 154 187 188 221
rect 154 221 306 255
rect 154 255 188 289
rect 154 289 306 323
rect 154 323 188 357
rect 154 357 306 391
rect 154 391 188 407
rect 154 681 188 697
rect 154 697 306 731
rect 154 731 188 765
rect 154 765 306 799
rect 154 799 188 833
rect 154 833 306 867
rect 154 867 188 883
rect 212 527 246 561
rect 272 187 306 221
rect 272 255 306 289
rect 272 323 306 357
rect 272 391 306 407
rect 272 681 306 697
rect 272 731 306 765
rect 272 799 306 833
rect 272 867 306 883
rect 321 477 355 493
rect 321 527 355 561
rect 321 595 355 611
rect 381 51 415 407
rect 381 681 415 1037
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
rect 154 357 188 391
rect 154 697 188 731
rect 213 -17 247 17
rect 213 1071 247 1105
rect 272 357 306 391
rect 272 561 306 595
rect 272 697 306 731
rect 305 -17 339 17
rect 305 1071 339 1105
rect 381 561 415 595
rect 397 -17 431 17
rect 397 1071 431 1105
<< metal1 >>
rect 0 -62 460 62
rect 0 1026 460 1150
rect 48 292 412 320
rect 48 320 76 428
rect 48 428 185 456
rect 48 456 76 700
rect 48 700 412 728
rect 48 768 412 796
rect 48 796 76 836
rect 48 836 303 864
rect 142 351 200 360
rect 142 360 318 388
rect 142 388 200 397
rect 142 691 200 700
rect 142 728 200 737
rect 157 397 185 428
rect 157 737 185 768
rect 157 864 185 904
rect 157 904 412 932
rect 260 351 318 360
rect 260 388 318 397
rect 260 555 318 564
rect 260 564 427 592
rect 260 592 318 601
rect 260 691 318 700
rect 260 728 318 737
rect 275 320 303 351
rect 275 397 303 428
rect 275 428 412 456
rect 275 796 303 836
rect 369 555 427 564
rect 369 592 427 601
rect 384 320 412 428
rect 384 728 412 768
rect 384 796 412 904
<< labels >>
flabel locali s 137 577 139 579 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 229 849 231 851 0 FreeSans 200 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 0 -62 460 62 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 85 63 119 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 901 63 935 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 1026 460 1150 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 460 1088
string GENERATOR girdgen --template template/gird.toml --cell gird_inv_2
string LEFclass CORE
string LEFsite gird
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 460 544
string MASKHINTS_PSDM 0 544 460 1088
<< end >>
