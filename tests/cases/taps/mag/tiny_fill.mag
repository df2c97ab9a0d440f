magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 130 1126
<< properties >>
string FIXED_BBOX 0 0 92 1088
<< end >>
