magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 100 50
rect 0 50 94 100
rect 134 0 234 100
<< labels >>
rlabel locali 0 0 100 50 0 A
rlabel locali 134 0 234 100 0 B
<< properties >>
string FIXED_BBOX 0 0 300 100
<< end >>
