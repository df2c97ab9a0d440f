magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 34 300
rect 0 300 182 334
rect 148 0 182 300
rect 74 0 108 200
<< labels >>
rlabel locali 0 300 182 334 0 VPWR
rlabel locali 74 0 108 200 0 Y
<< properties >>
string FIXED_BBOX 0 0 200 400
<< end >>
