magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 130 1126
<< pwell >>
rect 0 0 92 544
<< locali >>
rect 0 -17 92 51
rect 0 1037 92 1105
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
<< metal1 >>
rect 0 -62 92 62
rect 0 1026 92 1150
<< labels >>
flabel metal1 s 0 -62 92 62 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 29 85 63 119 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 29 901 63 935 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 0 1026 92 1150 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 1088
string GENERATOR girdgen --template template/gird.toml --cell gird_fill_1
string LEFclass CORE SPACER
string LEFsite gird
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 92 544
string MASKHINTS_PSDM 0 544 92 1088
<< end >>
