* an xor of ideal switches: X follows B through a 10 kohm switch while A is low and the inverse of B
* through a 20 kohm switch while A is high; neither conducts while A lies between 0.6 V and 1.2 V

.subckt stub_xor A B X VGND VNB VPB VPWR
sup VPWR nb VPWR B stub_switch
sdown nb VGND B VGND stub_switch
spass B X VPWR A stub_switch
sinv nb X A VGND stub_switch_20k
.ends stub_xor
