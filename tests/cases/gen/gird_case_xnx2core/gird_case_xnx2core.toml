mode = "flat"

[rlimit]
placement = 200000000
contacts = 200000000
margin = 200000000
