mode = "flat"

[rlimit]
placement = 1000000000
contacts = 1000000000
margin = 1000000000
