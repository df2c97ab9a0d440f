magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 20 200 164
<< pdiff >>
rect 20 768 144 888
<< properties >>
string FIXED_BBOX 0 0 184 1088
<< end >>
