magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 200 100
<< viali >>
rect 20 56 54 90
rect 140 10 174 44
<< metal1 >>
rect 0 0 200 100
<< labels >>
flabel metal1 s 0 0 200 100 0 FreeSans 200 0 0 0 RAIL
port 1 nsew signal bidirectional
<< end >>
