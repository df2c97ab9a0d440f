magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 84 33 150 87
<< polycont >>
rect 100 43 134 77
<< locali >>
rect 100 27 134 93
<< pdiff >>
rect 60 191 180 251
<< labels >>
rlabel locali 100 43 134 77 0 A
<< properties >>
string FIXED_BBOX 0 0 240 300
<< end >>
