magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 498 1126
<< pwell >>
rect 0 0 460 544
<< ndiff >>
rect 55 269 404 399
<< pdiff >>
rect 55 689 404 889
<< poly >>
rect 131 477 185 611
rect 143 243 173 477
rect 143 611 173 915
rect 279 477 333 611
rect 291 243 321 477
rect 291 611 321 915
<< scnfet >>
rect 143 269 173 399
rect 291 269 321 399
<< scpfet >>
rect 143 689 173 889
rect 291 689 321 889
<< ndiffc >>
rect 67 289 101 323
rect 67 357 101 391
rect 215 289 249 323
rect 215 357 249 391
rect 358 289 392 323
rect 358 357 392 391
<< pdiffc >>
rect 67 697 101 731
rect 67 765 101 799
rect 67 833 101 867
rect 215 697 249 731
rect 215 765 249 799
rect 215 833 249 867
rect 358 697 392 731
rect 358 765 392 799
rect 358 833 392 867
<< polycont >>
rect 141 493 175 527
rect 141 561 175 595
rect 289 493 323 527
rect 289 561 323 595
<< locali >>
rect 0 -17 460 51
rect 0 1037 460 1105
rect 67 51 101 407
rect 67 493 101 833
rect 67 833 175 867
rect 67 867 101 883
rect 141 477 175 561
rect 141 561 339 595
rect 141 595 175 611
rect 215 153 249 407
rect 215 493 392 527
rect 215 681 249 1037
rect 273 527 339 561
rect 358 51 392 407
rect 358 629 392 883
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 67 493 101 527
rect 67 629 101 663
rect 121 -17 155 17
rect 121 1071 155 1105
rect 213 -17 247 17
rect 213 1071 247 1105
rect 215 153 249 187
rect 215 289 249 323
rect 305 -17 339 17
rect 305 1071 339 1105
rect 358 629 392 663
rect 358 765 392 799
rect 397 -17 431 17
rect 397 1071 431 1105
<< metal1 >>
rect 0 -62 460 62
rect 0 1026 460 1150
rect 55 487 113 533
rect 55 623 113 632
rect 55 632 404 660
rect 55 660 113 669
rect 70 533 98 623
rect 203 147 261 193
rect 203 283 261 329
rect 218 193 246 283
rect 218 329 246 632
rect 346 623 404 632
rect 346 660 404 669
rect 346 759 404 805
rect 361 669 389 759
<< labels >>
flabel locali s 321 509 323 511 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 137 849 139 851 0 FreeSans 200 0 0 0 Y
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
