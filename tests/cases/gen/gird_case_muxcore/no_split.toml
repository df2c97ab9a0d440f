# the mux core with every column on one gate net, beside its own settings with split gates allowed
split_gates = false
mode = "flat"

[rlimit]
placement = 50000000
contacts = 400000000
margin = 400000000
general = 5000000
