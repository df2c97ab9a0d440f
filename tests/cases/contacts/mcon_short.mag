magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 83 83 117 117
rect 248 17 282 183
<< viali >>
rect 83 83 117 117
<< metal1 >>
rect 71 77 129 123
<< labels >>
rlabel locali 83 83 117 117 0 A
<< properties >>
string FIXED_BBOX 0 0 400 200
<< end >>
