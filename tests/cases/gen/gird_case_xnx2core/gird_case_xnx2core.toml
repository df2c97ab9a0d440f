mode = "flat"

[rlimit]
placement = 200000000
width = 200000000
