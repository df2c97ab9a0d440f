magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 700 0 800 100
rect 859 0 959 100
<< poly >>
rect 0 0 30 200
rect 71 0 101 200
<< locali >>
rect 1100 0 1134 34
rect 1174 0 1208 34
<< viali >>
rect 1100 0 1134 34
rect 1174 0 1208 34
<< metal1 >>
rect 300 0 400 100
rect 434 0 534 100
rect 1100 0 1134 34
rect 1174 0 1208 34
<< labels >>
<< properties >>
string FIXED_BBOX 0 0 1300 200
<< end >>
