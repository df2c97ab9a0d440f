magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 106 34
<< viali >>
rect 0 0 33 34
<< metal1 >>
rect -20 -20 126 54
<< labels >>
<< properties >>
string FIXED_BBOX 0 0 184 100
<< end >>
