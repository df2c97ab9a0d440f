mode = "flat"

[rlimit]
placement = 200000000
contacts = 2000000000
margin = 2000000000
general = 5000000
