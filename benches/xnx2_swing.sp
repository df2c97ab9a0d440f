gird_xnx2_1 swing of the pass nodes NX and NXN over every change of A and B
* the states 00 01 10 11 are visited as 0 1 0 2 0 3 1 2 1 3 2 3 0, which takes each of
* the 12 ordered changes once; each phase lasts 5 ns and is judged 50 ps before its end

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* stimulus, inverted by the gird_inv_2 drivers
va ia 0 pwl(0 {vdd} 5n {vdd} 5.05n {vdd} 10n {vdd} 10.05n {vdd} 15n {vdd} 15.05n 0 20n 0
+ 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0 40n 0 40.05n {vdd} 45n {vdd}
+ 45.05n 0 50n 0 50.05n 0 55n 0 55.05n 0 60n 0 60.05n {vdd} 65n {vdd})
vb ib 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n {vdd} 20n {vdd}
+ 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0 30.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0
+ 45.05n 0 50n 0 50.05n {vdd} 55n {vdd} 55.05n 0 60n 0 60.05n {vdd} 65n {vdd})

xda ia a vgnd vgnd vpwr vpwr gird_inv_2
xdb ib b vgnd vgnd vpwr vpwr gird_inv_2
xdut a b x xn vgnd vgnd vpwr vpwr gird_xnx2_1

* two gird_inv_2 inputs on each output
xlx0 x lx0 vgnd vgnd vpwr vpwr gird_inv_2
xlx1 x lx1 vgnd vgnd vpwr vpwr gird_inv_2
xln0 xn ln0 vgnd vgnd vpwr vpwr gird_inv_2
xln1 xn ln1 vgnd vgnd vpwr vpwr gird_inv_2

.tran 10p 65n

.control
run
let supply = v(vpwr)[0]
* A xor B in each phase, the value that NX should hold; NXN should hold its complement
compose xor values 0 1 0 1 0 0 1 1 1 0 1 0 0
* every phase replaces these, so a level beyond a rail is reported as it is
let high_min = 1e3
let low_max = -1e3
let phase = 0
while phase < 13
  let tjudge = phase * 5e-9 + 4.95e-9
  meas tran nx find v(xdut.nx) at=$&tjudge
  meas tran nxn find v(xdut.nxn) at=$&tjudge
  if xor[phase] > 0.5
    let high = nx
    let low = nxn
  else
    let high = nxn
    let low = nx
  end
  if high < high_min
    let high_min = high
  end
  if low > low_max
    let low_max = low
  end
  let phase = phase + 1
end
* the nfet-passed node in the first phase at A = B = 1 (the 11 of phase 5)
meas tran nxn_ab11 find v(xdut.nxn) at=29.95n
let high_min_frac = high_min / supply
let low_max_frac = low_max / supply
let nxn_ab11_frac = nxn_ab11 / supply
echo "high_min_frac = $&high_min_frac"
echo "low_max_frac = $&low_max_frac"
echo "nxn_ab11_frac = $&nxn_ab11_frac"
.endc

.end
