magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 61 71 123 133
<< nsubdiff >>
rect 61 955 123 1017
<< psubdiffcont >>
rect 75 85 109 119
<< nsubdiffcont >>
rect 75 969 109 1003
<< properties >>
string FIXED_BBOX 0 0 184 1088
<< end >>
