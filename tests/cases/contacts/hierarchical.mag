magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 106 34
use gird_tap_1 gird_tap_1_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 184 1088
<< labels >>
<< properties >>
string FIXED_BBOX 0 0 184 1088
<< end >>
