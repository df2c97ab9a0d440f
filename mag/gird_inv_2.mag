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
rect 269 269 427 399
<< pdiff >>
rect 33 689 200 889
rect 269 689 427 889
<< poly >>
rect 95 477 149 611
rect 107 243 137 477
rect 107 611 137 915
rect 320 477 374 611
rect 332 243 362 477
rect 332 611 362 915
<< scnfet >>
rect 107 269 137 399
rect 332 269 362 399
<< scpfet >>
rect 107 689 137 889
rect 332 689 362 889
<< ndiffc >>
rect 45 289 79 323
rect 45 357 79 391
rect 154 289 188 323
rect 154 357 188 391
rect 281 289 315 323
rect 281 357 315 391
rect 381 289 415 323
rect 381 357 415 391
<< pdiffc >>
rect 45 697 79 731
rect 45 765 79 799
rect 45 833 79 867
rect 154 697 188 731
rect 154 765 188 799
rect 154 833 188 867
rect 281 697 315 731
rect 281 765 315 799
rect 281 833 315 867
rect 381 697 415 731
rect 381 765 415 799
rect 381 833 415 867
<< polycont >>
rect 105 493 139 527
rect 105 561 139 595
rect 330 493 364 527
rect 330 561 364 595
<< locali >>
rect 0 -17 460 51
rect 0 1037 460 1105
rect 45 221 79 407
rect 45 561 415 595
rect 45 681 79 1037
rect 105 477 139 493
rect 105 493 364 527
rect 105 527 139 561
rect 105 595 139 611
rect 154 51 188 407
rect 154 681 188 697
rect 154 697 315 731
rect 154 731 188 833
rect 154 833 315 867
rect 154 867 188 883
rect 281 51 315 407
rect 281 681 315 697
rect 281 731 315 833
rect 281 867 315 883
rect 330 477 364 493
rect 330 527 364 561
rect 330 595 364 611
rect 381 153 415 407
rect 381 681 415 1037
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 45 221 79 255
rect 45 357 79 391
rect 121 -17 155 17
rect 121 1071 155 1105
rect 154 833 188 867
rect 213 -17 247 17
rect 213 1071 247 1105
rect 281 833 315 867
rect 305 -17 339 17
rect 305 1071 339 1105
rect 381 153 415 187
rect 381 289 415 323
rect 397 -17 431 17
rect 397 1071 431 1105
<< metal1 >>
rect 0 -62 460 62
rect 0 1026 460 1150
rect 33 215 91 261
rect 33 351 91 397
rect 48 261 76 351
rect 48 397 76 836
rect 48 836 412 864
rect 142 827 200 836
rect 142 864 200 873
rect 269 827 327 836
rect 269 864 327 873
rect 369 147 427 193
rect 369 283 427 329
rect 384 193 412 283
rect 384 329 412 836
<< labels >>
flabel locali s 321 509 323 511 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 229 713 231 715 0 FreeSans 200 0 0 0 Y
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
