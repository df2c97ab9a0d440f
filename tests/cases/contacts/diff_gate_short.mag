magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 120 200
rect 150 0 230 200
<< poly >>
rect 120 -26 150 0
rect 120 200 150 226
<< scnfet >>
rect 120 0 150 200
<< ndiffc >>
rect 12 83 46 117
<< locali >>
rect -30 83 140 117
<< labels >>
rlabel locali 12 83 46 117 0 A
<< properties >>
string FIXED_BBOX 0 0 250 220
<< end >>
