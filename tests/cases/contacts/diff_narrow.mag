magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 100 100 157 184
rect 187 100 247 184
<< poly >>
rect 157 74 187 100
rect 157 184 187 210
<< scnfet >>
rect 157 100 187 184
<< ndiffc >>
rect 112 125 146 159
<< locali >>
rect 112 109 146 175
<< labels >>
rlabel locali 112 125 146 159 0 A
<< properties >>
string FIXED_BBOX 0 0 297 300
<< end >>
