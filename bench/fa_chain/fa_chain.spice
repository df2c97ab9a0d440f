* two extracted sky130_fd_sc_hd__fa_1 chained through COUT, at $corner
.lib "$models" $process
.include "$netlist"
.temp $temp

vpwr vpwr 0 $vdd
vgnd vgnd 0 0

* the characteriser sets every source's ramp and every load with alter before each transient
vin_a p_a 0 pwl(0 0 1n 0)
vin_b1 p_b1 0 pwl(0 0 1n 0)
vin_cin1 p_cin1 0 pwl(0 0 1n 0)
vin_a2 p_a2 0 pwl(0 0 1n 0)
vin_b2 p_b2 0 pwl(0 0 1n 0)

x1 $first sky130_fd_sc_hd__fa_1
x2 $second sky130_fd_sc_hd__fa_1

cload_sum1 p_sum1 0 5f
cload_sum2 p_sum2 0 5f
cload_cout2 p_cout2 0 5f
.end
