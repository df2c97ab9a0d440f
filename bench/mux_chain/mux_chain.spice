* four gird_mux2_1 in series against one, extracted, at $corner
.lib $models $corner
.include $inv
.include $mux
.temp $temp

vpwr vpwr 0 $vdd
vgnd vgnd 0 0
vin in 0 pulse(0 $vdd 1n 50p 50p 4n 10n)

* one stage: driver, the mux under test, and the next mux's A0 as its load
xd1 in a1 vgnd vgnd vpwr vpwr gird_inv_2
xs1 a1 vgnd vgnd y1 vgnd vgnd vpwr vpwr gird_mux2_1
xl1 y1 vgnd vgnd o1 vgnd vgnd vpwr vpwr gird_mux2_1

* four stages, each taking A0 with S low, and the same load after the last
xd4 in c0 vgnd vgnd vpwr vpwr gird_inv_2
xc1 c0 vgnd vgnd c1 vgnd vgnd vpwr vpwr gird_mux2_1
xc2 c1 vgnd vgnd c2 vgnd vgnd vpwr vpwr gird_mux2_1
xc3 c2 vgnd vgnd c3 vgnd vgnd vpwr vpwr gird_mux2_1
xc4 c3 vgnd vgnd c4 vgnd vgnd vpwr vpwr gird_mux2_1
xl4 c4 vgnd vgnd o4 vgnd vgnd vpwr vpwr gird_mux2_1

.tran 1p 10n
.meas tran stage_fall trig v(a1) val=$half fall=1 targ v(y1) val=$half fall=1
.meas tran stage_rise trig v(a1) val=$half rise=1 targ v(y1) val=$half rise=1
.meas tran chain_fall trig v(c0) val=$half fall=1 targ v(c4) val=$half fall=1
.meas tran chain_rise trig v(c0) val=$half rise=1 targ v(c4) val=$half rise=1

.control
set num_threads=1
run
quit
.endc
.end
