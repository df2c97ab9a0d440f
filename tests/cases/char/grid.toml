# a three by three grid for the stub cells, whose hand figures hold at every point
slews_ns = [0.02, 0.1, 0.5]
loads_pf = [0.002, 0.005, 0.02]
slew_low = 0.2
slew_high = 0.8
delay_at = 0.5
lead_ns = 0.05
settled = 0.02
longest_ns = 40
within = 0.05

[specify]
slew_ns = 0.1
load_pf = 0.005
