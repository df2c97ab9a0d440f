magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 83 83 117 117
rect 583 83 617 117
rect 418 17 452 183
rect 748 17 782 183
<< viali >>
rect 83 83 117 117
rect 583 83 617 117
<< metal1 >>
rect 71 77 129 123
rect 571 77 629 123
<< labels >>
rlabel locali 83 83 117 117 0 A
rlabel locali 583 83 617 117 0 B
<< properties >>
string FIXED_BBOX 0 0 800 200
<< end >>
