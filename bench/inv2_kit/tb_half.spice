* $title
.lib $models $corner
.include $pullup_netlist
.include $pulldown_netlist
.temp $temp

vpwr vpwr 0 $vdd
vgnd vgnd 0 0
vfall afall 0 pwl(0 $vdd $delay $vdd $ramp_end 0)
vrise arise 0 pwl(0 0 $delay 0 $ramp_end $vdd)
xup $pullup_nodes $pullup_cell
xdown $pulldown_nodes $pulldown_cell
cup yup 0 $load
cdown ydown 0 $load

* each half can move its output one way only, so it starts from the other rail
.ic v(yup)=0 v(ydown)=$vdd
.tran $step $stop 0 $step
.meas tran rise_pullup trig v(afall) val=$half fall=1 targ v(yup) val=$half rise=1
.meas tran fall_pulldown trig v(arise) val=$half rise=1 targ v(ydown) val=$half fall=1

.control
set num_threads=1
run
quit
.endc
.end
