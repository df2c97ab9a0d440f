magic
tech sky130A
magscale 1 2
<< locali >>
rect 0 -17 184 51
<< end >>
