# bad input just past the limit: the template holds 12 met1 tracks
mode = "flat"
free_met1_tracks = 13

[rlimit]
placement = 50000000
contacts = 20000000
margin = 20000000
general = 5000000
