# nand55: written by make_case.py beside it
mode = "flat"

[rlimit]
placement = 1000000
contacts = 1000000
margin = 1000000
general = 1000000
