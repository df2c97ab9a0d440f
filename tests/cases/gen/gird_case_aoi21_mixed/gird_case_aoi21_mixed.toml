mode = "flat"

[rlimit]
placement = 50000000
contacts = 120000000
margin = 450000000
general = 20000000
