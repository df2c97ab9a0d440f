mode = "flat"

[rlimit]
placement = 50000000
width = 50000000
