magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 222 1126
<< psubdiff >>
rect 38 129 146 211
<< nsubdiff >>
rect 38 877 146 959
<< psubdiffcont >>
rect 38 153 72 187
rect 112 153 146 187
<< nsubdiffcont >>
rect 38 901 72 935
rect 112 901 146 935
<< locali >>
rect 0 -17 184 51
rect 0 1037 184 1105
rect 23 51 161 203
rect 23 885 161 1037
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
<< metal1 >>
rect 0 -62 184 62
rect 0 1026 184 1150
<< labels >>
flabel metal1 s 0 -62 184 62 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 1026 184 1150 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 1088
string GENERATOR girdgen --template template/gird.toml --cell gird_tap_1
string LEFclass CORE WELLTAP
string LEFsite gird
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 184 76 0 272 184 544 0 816 184 1012
string MASKHINTS_PSDM 0 76 184 272 0 544 184 816 0 1012 184 1088
<< end >>
