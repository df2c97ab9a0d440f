* $title
.lib $models $corner
.include $netlist
.temp $temp

vpwr vpwr 0 $vdd
vgnd vgnd 0 0
va a 0 pulse(0 $vdd $delay $ramp $ramp $width $period)
xdut $nodes $cell
cload y 0 $load

* the second period is measured, the first settles the cell
.tran $step $stop 0 $step
.meas tran tphl trig v(a) val=$half rise=2 targ v(y) val=$half fall=2
.meas tran tplh trig v(a) val=$half fall=2 targ v(y) val=$half rise=2
.meas tran charge integ i(vpwr) from=$period to=$stop
.meas tran energy param='-$vdd*charge'

.control
set num_threads=1
run
$showmod
quit
.endc
.end
