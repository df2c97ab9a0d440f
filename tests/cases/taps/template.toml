# the two template values that block/taps.py reads
grid = 0.005

[tap]
latchup_distance = 15.0
