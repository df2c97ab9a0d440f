mode = "flat"

[rlimit]
placement = 50000000
contacts = 50000000
margin = 50000000
general = 20000000
