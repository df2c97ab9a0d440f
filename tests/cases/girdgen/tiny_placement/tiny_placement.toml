mode = "flat"

[rlimit]
placement = 100
width = 40000000
