magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 100 100 231 184
rect 261 100 321 184
<< poly >>
rect 231 74 261 100
rect 231 184 261 210
<< scnfet >>
rect 231 100 261 184
<< ndiffc >>
rect 112 125 146 159
<< locali >>
rect 112 109 146 175
<< labels >>
rlabel locali 112 125 146 159 0 A
<< properties >>
string FIXED_BBOX 0 0 371 300
<< end >>
