magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 106 34
<< metal9 >>
rect 0 0 106 34
<< labels >>
<< properties >>
string FIXED_BBOX 0 0 184 100
<< end >>
