* ideal switches standing in for transistors
.lib tt
.model stub_switch sw vt=1.2 vh=0 ron=10k roff=1e12
.model stub_switch_20k sw vt=1.2 vh=0 ron=20k roff=1e12
.model stub_switch_329k sw vt=1.2 vh=0 ron=329k roff=1e12
.model stub_switch_346k sw vt=1.2 vh=0 ron=346k roff=1e12
.endl tt
