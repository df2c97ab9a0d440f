magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -62 184 62
rect 0 1026 184 1150
rect 46 416 138 500
<< end >>
