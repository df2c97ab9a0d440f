magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 498 1126
<< pwell >>
rect 0 0 460 544
<< ndiff >>
rect 33 269 195 399
rect 271 269 427 399
<< pdiff >>
rect 33 689 195 889
rect 271 689 427 889
<< poly >>
rect 86 477 140 611
rect 98 243 128 477
rect 98 611 128 915
rect 322 477 376 611
rect 334 243 364 477
rect 334 611 364 915
<< scnfet >>
rect 98 269 128 399
rect 334 269 364 399
<< scpfet >>
rect 98 689 128 889
rect 334 689 364 889
<< ndiffc >>
rect 45 289 79 323
rect 45 357 79 391
rect 149 289 183 323
rect 149 357 183 391
rect 283 289 317 323
rect 283 357 317 391
rect 381 289 415 323
rect 381 357 415 391
<< pdiffc >>
rect 45 697 79 731
rect 45 765 79 799
rect 45 833 79 867
rect 149 697 183 731
rect 149 765 183 799
rect 149 833 183 867
rect 283 697 317 731
rect 283 765 317 799
rect 283 833 317 867
rect 381 697 415 731
rect 381 765 415 799
rect 381 833 415 867
<< polycont >>
rect 96 493 130 527
rect 96 561 130 595
rect 332 493 366 527
rect 332 561 366 595
<< locali >>
rect 0 -17 460 51
rect 0 1037 460 1105
rect 45 51 79 407
rect 45 681 79 1037
rect 80 493 146 561
rect 80 561 366 595
rect 149 153 317 187
rect 149 187 183 407
rect 149 681 183 697
rect 149 697 317 731
rect 149 731 183 765
rect 149 765 317 799
rect 149 799 183 833
rect 149 833 317 867
rect 149 867 183 901
rect 149 901 317 935
rect 223 289 317 323
rect 283 187 317 289
rect 283 323 317 407
rect 283 681 317 697
rect 283 731 317 765
rect 283 799 317 833
rect 283 867 317 901
rect 332 477 366 561
rect 332 595 366 611
rect 381 51 415 407
rect 381 681 415 1037
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
rect 149 153 183 187
rect 149 697 183 731
rect 213 -17 247 17
rect 213 1071 247 1105
rect 283 153 317 187
rect 283 697 317 731
rect 305 -17 339 17
rect 305 1071 339 1105
rect 397 -17 431 17
rect 397 1071 431 1105
<< metal1 >>
rect 0 -62 460 62
rect 0 1026 460 1150
rect 48 156 329 184
rect 48 184 76 292
rect 48 292 412 320
rect 48 564 180 592
rect 48 592 76 700
rect 48 700 329 728
rect 137 147 195 156
rect 137 184 195 193
rect 137 691 195 700
rect 137 728 195 737
rect 152 428 314 456
rect 152 456 180 564
rect 271 147 329 156
rect 271 184 329 193
rect 271 691 329 700
rect 271 728 329 737
rect 286 360 412 388
rect 286 388 314 428
rect 384 320 412 360
<< labels >>
flabel locali s 321 577 323 579 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 229 305 231 307 0 FreeSans 200 0 0 0 Y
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
