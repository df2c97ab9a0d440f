# the largest band the template holds: no met1 at all
mode = "flat"
free_met1_tracks = 12

[rlimit]
placement = 50000000
contacts = 20000000
margin = 20000000
general = 5000000
