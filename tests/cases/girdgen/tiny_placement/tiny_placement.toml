mode = "flat"

[rlimit]
placement = 100
contacts = 40000000
margin = 40000000
general = 20000000
