mode = "flat"

[rlimit]
placement = 1000000000
width = 1000000000
