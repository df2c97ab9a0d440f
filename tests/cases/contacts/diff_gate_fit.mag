magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 121 200
rect 151 0 231 200
<< poly >>
rect 121 -26 151 0
rect 121 200 151 226
<< scnfet >>
rect 121 0 151 200
<< ndiffc >>
rect 12 83 46 117
<< locali >>
rect -30 83 140 117
<< labels >>
rlabel locali 12 83 46 117 0 A
<< properties >>
string FIXED_BBOX 0 0 250 220
<< end >>
