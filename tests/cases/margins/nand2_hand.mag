magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 498 1126
<< pwell >>
rect 0 0 460 544
<< ndiff >>
rect 53 269 407 399
<< pdiff >>
rect 53 689 407 889
<< poly >>
rect 129 477 183 611
rect 141 243 171 477
rect 141 611 171 915
rect 277 477 331 611
rect 289 243 319 477
rect 289 611 319 915
<< scnfet >>
rect 141 269 171 399
rect 289 269 319 399
<< scpfet >>
rect 141 689 171 889
rect 289 689 319 889
<< ndiffc >>
rect 65 289 99 323
rect 65 357 99 391
rect 361 289 395 323
rect 361 357 395 391
<< pdiffc >>
rect 65 697 99 731
rect 65 765 99 799
rect 65 833 99 867
rect 213 697 247 731
rect 213 765 247 799
rect 213 833 247 867
rect 361 697 395 731
rect 361 765 395 799
rect 361 833 395 867
<< polycont >>
rect 139 493 173 527
rect 139 561 173 595
rect 287 493 321 527
rect 287 561 321 595
<< locali >>
rect 0 -17 460 51
rect 0 1037 460 1105
rect 65 273 99 289
rect 65 289 247 323
rect 65 323 99 357
rect 65 357 247 391
rect 65 391 99 407
rect 65 493 173 527
rect 65 681 99 1037
rect 139 477 173 493
rect 139 527 173 611
rect 139 765 321 799
rect 139 833 321 867
rect 213 391 247 765
rect 213 799 247 833
rect 213 867 247 883
rect 287 477 321 493
rect 287 493 395 527
rect 287 527 321 611
rect 361 51 395 407
rect 361 681 395 1037
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
rect 213 -17 247 17
rect 213 1071 247 1105
rect 305 -17 339 17
rect 305 1071 339 1105
rect 397 -17 431 17
rect 397 1071 431 1105
<< metal1 >>
rect 0 -62 460 62
rect 0 1026 460 1150
<< labels >>
rlabel ndiff 229 364 231 366 0 N1
flabel locali s 137 509 139 511 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 321 509 323 511 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 137 305 139 307 0 FreeSans 200 0 0 0 Y
port 3 nsew signal output
flabel metal1 s 0 -62 460 62 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 85 63 119 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 901 63 935 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 1026 460 1150 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 460 1088
string GENERATOR girdgen --template template/gird.toml --cell gird_case_nand2
string LEFclass CORE
string LEFsite gird
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 460 544
string MASKHINTS_PSDM 0 544 460 1088
<< end >>
