magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 0 0 122 66
<< polycont >>
rect 10 16 44 50
<< locali >>
rect -30 -30 140 96
<< labels >>
rlabel locali 10 16 44 50 0 A
<< properties >>
string FIXED_BBOX 0 0 300 100
<< end >>
