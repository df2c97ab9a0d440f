magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 406 1126
<< pwell >>
rect 0 0 368 544
<< ndiff >>
rect 35 269 335 399
<< pdiff >>
rect 35 689 335 889
<< poly >>
rect 111 511 165 577
rect 123 243 153 511
rect 123 577 153 915
rect 213 511 267 577
rect 225 243 255 511
rect 225 577 255 915
<< scnfet >>
rect 123 269 153 399
rect 225 269 255 399
<< scpfet >>
rect 123 689 153 889
rect 225 689 255 889
<< ndiffc >>
rect 47 289 81 323
rect 47 357 81 391
rect 170 289 204 323
rect 170 357 204 391
rect 289 289 323 323
rect 289 357 323 391
<< pdiffc >>
rect 47 697 81 731
rect 47 765 81 799
rect 47 833 81 867
rect 170 697 204 731
rect 170 765 204 799
rect 170 833 204 867
rect 289 697 323 731
rect 289 765 323 799
rect 289 833 323 867
<< polycont >>
rect 121 527 155 561
rect 223 527 257 561
<< locali >>
rect 0 -17 368 51
rect 0 1037 368 1105
rect 47 273 81 407
rect 47 681 81 1037
rect 121 493 257 527
rect 121 527 155 595
rect 121 697 204 731
rect 170 273 204 459
rect 170 681 204 697
rect 170 731 204 883
rect 223 527 257 595
rect 289 51 323 407
rect 289 681 323 1037
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 47 289 81 323
rect 121 -17 155 17
rect 121 1071 155 1105
rect 170 425 204 459
rect 170 765 204 799
rect 213 -17 247 17
rect 213 1071 247 1105
rect 289 357 323 391
rect 305 -17 339 17
rect 305 1071 339 1105
<< metal1 >>
rect 0 -62 368 62
rect 0 1026 368 1150
rect 35 283 93 292
rect 35 292 320 320
rect 35 320 93 329
rect 158 419 216 428
rect 158 428 320 456
rect 158 456 216 465
rect 158 759 216 768
rect 158 768 320 796
rect 158 796 216 805
rect 277 351 335 397
rect 292 320 320 351
rect 292 456 320 768
<< labels >>
flabel locali s 121 561 155 595 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 121 697 155 731 0 FreeSans 200 0 0 0 Y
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
