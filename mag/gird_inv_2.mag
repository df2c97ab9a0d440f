magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 406 1126
<< pwell >>
rect 0 0 368 544
<< ndiff >>
rect 33 269 334 399
<< pdiff >>
rect 33 689 334 889
<< poly >>
rect 95 511 149 577
rect 107 243 137 511
rect 107 577 137 915
rect 204 511 258 577
rect 216 243 246 511
rect 216 577 246 915
<< scnfet >>
rect 107 269 137 399
rect 216 269 246 399
<< scpfet >>
rect 107 689 137 889
rect 216 689 246 889
<< ndiffc >>
rect 45 289 79 323
rect 45 357 79 391
rect 154 289 188 323
rect 154 357 188 391
rect 288 289 322 323
rect 288 357 322 391
<< pdiffc >>
rect 45 697 79 731
rect 45 765 79 799
rect 45 833 79 867
rect 154 697 188 731
rect 154 765 188 799
rect 154 833 188 867
rect 288 697 322 731
rect 288 765 322 799
rect 288 833 322 867
<< polycont >>
rect 105 527 139 561
rect 214 527 248 561
<< locali >>
rect 0 -17 368 51
rect 0 1037 368 1105
rect 45 51 79 407
rect 45 493 248 527
rect 45 681 79 969
rect 45 969 322 1003
rect 45 1003 79 1037
rect 105 527 139 595
rect 154 273 188 407
rect 154 681 188 697
rect 154 697 248 731
rect 154 731 188 883
rect 214 527 248 595
rect 288 51 322 407
rect 288 681 322 969
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
rect 154 357 188 391
rect 154 833 188 867
rect 213 -17 247 17
rect 213 1071 247 1105
rect 305 -17 339 17
rect 305 1071 339 1105
<< metal1 >>
rect 0 -62 368 62
rect 0 1026 368 1150
rect 48 156 319 184
rect 48 184 76 224
rect 48 224 319 252
rect 48 252 76 360
rect 48 360 200 388
rect 142 351 200 360
rect 142 388 200 397
rect 142 827 200 873
rect 157 252 185 292
rect 157 292 319 320
rect 157 397 185 428
rect 157 428 319 456
rect 157 456 185 827
rect 291 184 319 224
rect 291 320 319 428
<< labels >>
flabel locali s 137 509 139 511 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 229 713 231 715 0 FreeSans 200 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 0 -62 368 62 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 85 63 119 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 901 63 935 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 1026 368 1150 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 368 1088
string GENERATOR girdgen --template template/gird.toml --cell gird_inv_2
string LEFclass CORE
string LEFsite gird
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 368 544
string MASKHINTS_PSDM 0 544 368 1088
<< end >>
