magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 83 1 117 35
<< viali >>
rect 83 1 117 35
<< metal1 >>
rect 71 -5 129 41
<< labels >>
rlabel locali 83 1 117 35 0 A
<< properties >>
string FIXED_BBOX 0 0 200 300
<< end >>
