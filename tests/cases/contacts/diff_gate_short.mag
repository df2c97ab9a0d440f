magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 100 100 230 184
rect 260 100 320 184
<< poly >>
rect 230 74 260 100
rect 230 184 260 210
<< scnfet >>
rect 230 100 260 184
<< ndiffc >>
rect 112 125 146 159
<< locali >>
rect 112 109 146 175
<< labels >>
rlabel locali 112 125 146 159 0 A
<< properties >>
string FIXED_BBOX 0 0 370 300
<< end >>
