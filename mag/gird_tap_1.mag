magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 222 1126
<< psubdiff >>
rect 38 61 146 143
<< nsubdiff >>
rect 38 945 146 1027
<< psubdiffcont >>
rect 38 85 72 119
rect 112 85 146 119
<< nsubdiffcont >>
rect 38 969 72 1003
rect 112 969 146 1003
<< locali >>
rect 0 -17 184 51
rect 0 1037 184 1105
rect 23 51 161 135
rect 23 953 161 1037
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
string MASKHINTS_NSDM 0 204 184 544 0 884 184 1088
string MASKHINTS_PSDM 0 0 184 204 0 544 184 884
<< end >>
