magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 106 34
rect 400 0 505 34
<< viali >>
rect 0 0 106 34
rect 400 0 434 34
<< metal1 >>
rect -20 -20 126 54
rect 380 -20 525 54
<< labels >>
rlabel locali 0 0 34 34 0 B
rlabel locali 400 0 434 34 0 A
<< properties >>
string FIXED_BBOX 0 0 600 100
<< end >>
