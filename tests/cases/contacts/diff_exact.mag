magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 100 100 158 218
<< ndiffc >>
rect 112 108 146 142
<< locali >>
rect 112 92 146 158
<< labels >>
rlabel locali 112 108 146 142 0 A
<< properties >>
string FIXED_BBOX 0 0 300 300
<< end >>
