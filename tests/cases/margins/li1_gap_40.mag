magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 100 100
rect 140 0 240 100
<< labels >>
rlabel locali 0 0 100 100 0 A
rlabel locali 140 0 240 100 0 B
<< properties >>
string FIXED_BBOX 0 0 300 100
<< end >>
