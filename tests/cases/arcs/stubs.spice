* inverters of ideal switches: the pull-up is on below A = 0.6 V and the pull-down above 1.2 V, so
* they never conduct together, and Y sees only its 5 fF load

.subckt stub_inv A Y VGND VNB VPB VPWR
sup VPWR Y VPWR A stub_switch
sdown Y VGND A VGND stub_switch
cin A VGND 2f
.ends stub_inv

.subckt stub_settled A Y VGND VNB VPB VPWR
sup VPWR Y VPWR A stub_switch_329k
sdown Y VGND A VGND stub_switch_329k
.ends stub_settled

.subckt stub_unsettled A Y VGND VNB VPB VPWR
sup VPWR Y VPWR A stub_switch_346k
sdown Y VGND A VGND stub_switch_346k
.ends stub_unsettled

* the pull-up is missing, so Y stays low and never crosses half of VDD
.subckt stub_stuck A Y VGND VNB VPB VPWR
sdown Y VGND A VGND stub_switch
rkeep Y VGND 1meg
.ends stub_stuck
