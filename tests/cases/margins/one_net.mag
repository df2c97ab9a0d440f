magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 100 100
rect 139 0 239 100
<< viali >>
rect 33 33 67 67
rect 172 33 206 67
<< metal1 >>
rect 0 21 239 79
<< labels >>
rlabel locali 0 0 100 100 0 A
rlabel locali 139 0 239 100 0 A
<< properties >>
string FIXED_BBOX 0 0 300 100
<< end >>
