magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 83 0 117 34
<< viali >>
rect 83 0 117 34
<< metal1 >>
rect 71 -6 129 40
<< labels >>
rlabel locali 83 0 117 34 0 A
<< properties >>
string FIXED_BBOX 0 0 200 300
<< end >>
