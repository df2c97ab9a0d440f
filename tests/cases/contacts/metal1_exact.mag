magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect -50 -50 200 100
<< viali >>
rect 12 6 46 40
<< metal1 >>
rect 0 0 130 46
<< labels >>
rlabel locali 12 6 46 40 0 A
<< properties >>
string FIXED_BBOX 0 0 200 100
<< end >>
