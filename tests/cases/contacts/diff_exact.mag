magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 58 118
<< ndiffc >>
rect 12 8 46 42
<< locali >>
rect 12 -30 46 150
<< labels >>
rlabel locali 12 8 46 42 0 A
<< properties >>
string FIXED_BBOX 0 0 100 150
<< end >>
