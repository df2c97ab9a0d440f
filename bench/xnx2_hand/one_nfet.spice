* one pass nfet charging the extracted capacitance of NXN, $corner
.lib $models $corner
.temp $temp

vpwr vpwr 0 $vdd
vgnd vgnd 0 0

* A and B rise together, as in the change from 00 to 11 through the drivers
va a 0 pwl(0 0 50p $vdd)
xn1 nxn a a vgnd sky130_fd_pr__nfet_01v8 w=$width l=0.15
cnode nxn 0 $capacitance
.ic v(nxn)=$start

.tran 1p $phase uic
.meas tran level find v(nxn) at=$judge

.control
set num_threads=1
run
quit
.endc
.end
