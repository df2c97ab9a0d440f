* xnx2 sizing, $label
.lib $models $corner
.temp $temp
.param vdd=$vdd

.subckt inv a y vgnd vpwr
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
.ends

.subckt xnx2 a b x xn vgnd vpwr
xp1 nx a b vpwr sky130_fd_pr__pfet_01v8 w=$pass_p l=0.15
xp2 nx b a vpwr sky130_fd_pr__pfet_01v8 w=$pass_p l=0.15
xp3 nxn nx vpwr vpwr sky130_fd_pr__pfet_01v8 w=$feedback_p l=0.15
xp4 x nxn vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xp5 xn nx vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xn1 nxn a b vgnd sky130_fd_pr__nfet_01v8 w=$pass_n l=0.15
xn2 nxn b a vgnd sky130_fd_pr__nfet_01v8 w=$pass_n l=0.15
xn3 nx nxn vgnd vgnd sky130_fd_pr__nfet_01v8 w=$feedback_n l=0.15
xn4 x nxn vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn5 xn nx vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

vpwr vpwr 0 $vdd
vgnd vgnd 0 0
va ia 0 pwl($pwl_a)
vb ib 0 pwl($pwl_b)
xda ia a vgnd vpwr inv
xdb ib b vgnd vpwr inv
xdut a b x xn vgnd vpwr xnx2
xlx0 x lx0 vgnd vpwr inv
xlx1 x lx1 vgnd vpwr inv
xln0 xn ln0 vgnd vpwr inv
xln1 xn ln1 vgnd vpwr inv

.tran 2p $stop
$measures

.control
set num_threads=1
run
quit
.endc
.end
