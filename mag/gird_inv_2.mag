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
rect 109 511 163 577
rect 121 243 151 511
rect 121 577 151 915
rect 218 511 272 577
rect 230 243 260 511
rect 230 577 260 915
<< scnfet >>
rect 121 269 151 399
rect 230 269 260 399
<< scpfet >>
rect 121 689 151 889
rect 230 689 260 889
<< ndiffc >>
rect 45 289 79 323
rect 45 357 79 391
rect 179 289 213 323
rect 179 357 213 391
rect 288 289 322 323
rect 288 357 322 391
<< pdiffc >>
rect 45 697 79 731
rect 45 765 79 799
rect 45 833 79 867
rect 179 697 213 731
rect 179 765 213 799
rect 179 833 213 867
rect 288 697 322 731
rect 288 765 322 799
rect 288 833 322 867
<< polycont >>
rect 119 527 153 561
rect 228 527 262 561
<< locali >>
rect 0 -17 368 51
rect 0 1037 368 1105
rect 45 273 79 407
rect 45 629 79 1037
rect 119 493 153 561
rect 119 561 262 595
rect 119 765 213 799
rect 179 273 213 407
rect 179 629 213 765
rect 179 799 213 935
rect 228 493 322 527
rect 228 527 262 561
rect 288 51 322 407
rect 288 681 322 1037
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 45 357 79 391
rect 45 629 79 663
rect 45 901 79 935
rect 121 -17 155 17
rect 121 1071 155 1105
rect 179 357 213 391
rect 179 629 213 663
rect 179 901 213 935
rect 213 -17 247 17
rect 213 1071 247 1105
rect 288 221 322 255
rect 305 -17 339 17
rect 305 1071 339 1105
<< metal1 >>
rect 0 -62 368 62
rect 0 1026 368 1150
rect 33 351 91 397
rect 33 623 91 669
rect 33 895 91 941
rect 48 224 334 252
rect 48 252 76 351
rect 48 669 76 895
rect 167 351 225 397
rect 167 623 225 632
rect 167 632 319 660
rect 167 660 225 669
rect 167 895 225 904
rect 167 904 319 932
rect 167 932 225 941
rect 182 397 210 623
rect 276 215 334 224
rect 276 252 334 261
rect 291 660 319 904
<< labels >>
flabel locali s 229 509 231 511 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 137 781 139 783 0 FreeSans 200 0 0 0 Y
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
