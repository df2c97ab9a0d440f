magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 95 95
<< viali >>
rect 0 0 34 34
<< metal1 >>
rect -20 -20 120 120
<< labels >>
rlabel locali 0 0 34 34 0 A
<< properties >>
string FIXED_BBOX 0 0 150 150
<< end >>
