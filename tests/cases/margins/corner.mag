magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 100 100
rect 110 110 210 210
<< labels >>
rlabel locali 0 0 100 100 0 A
rlabel locali 110 110 210 210 0 B
<< properties >>
string FIXED_BBOX 0 0 300 300
<< end >>
