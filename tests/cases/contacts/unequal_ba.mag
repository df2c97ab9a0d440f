magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 183 83 217 117
rect 683 83 717 117
rect 18 17 52 183
rect 348 17 382 183
<< viali >>
rect 183 83 217 117
rect 683 83 717 117
<< metal1 >>
rect 171 77 229 123
rect 671 77 729 123
<< labels >>
rlabel locali 183 83 217 117 0 B
rlabel locali 683 83 717 117 0 A
<< properties >>
string FIXED_BBOX 0 0 800 200
<< end >>
