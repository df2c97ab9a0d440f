* gird_inv_2 at tt, 100 ps ramps and 5 fF, written apart from char/arcs.py
.lib "$models" tt
.include "$netlist"
.temp 25

vdd vdd 0 1.8
vss vss 0 0
vin in 0 pulse(0 1.8 1n 100p 100p 2n 10n)
xinv in out vss vss vdd vdd gird_inv_2
cl out 0 5f

.tran 1p 6n 0 1p
.meas tran fall_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.meas tran rise_delay trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
.meas tran rise_charge integ i(vin) from=0.5n to=3n
.meas tran fall_charge integ i(vin) from=3n to=6n
.end
