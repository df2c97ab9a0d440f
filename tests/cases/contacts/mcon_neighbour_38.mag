magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 106 34
rect 144 0 178 34
<< viali >>
rect 0 0 34 34
rect 144 0 178 34
<< metal1 >>
rect -20 -20 118 54
rect 132 -20 190 54
<< labels >>
rlabel locali 0 0 34 34 0 A
rlabel locali 144 0 178 34 0 B
<< properties >>
string FIXED_BBOX 0 0 250 100
<< end >>
