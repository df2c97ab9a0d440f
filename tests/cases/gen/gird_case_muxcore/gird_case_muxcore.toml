mode = "flat"

[rlimit]
placement = 50000000
contacts = 400000000
margin = 400000000
general = 5000000
