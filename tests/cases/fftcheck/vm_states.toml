# Test input for quevra fftcheck vm: a sizing that holds only the kit and the
# four states that the check runs, with the codes of a radius-14.174 table.

kit = "ihp-sg13g2"

[block.states]
radius = 14.174
phase_rms_deg = 0.8752257690843547
gain_rms_db = 0.1619371709531922

[[block.states.states]]
k = 8
theta_deg = 45.0
si = 0
sq = 0
i = 10
q = 10

[[block.states.states]]
k = 24
theta_deg = 135.0
si = 1
sq = 0
i = 10
q = 10

[[block.states.states]]
k = 40
theta_deg = 225.0
si = 1
sq = 1
i = 10
q = 10

[[block.states.states]]
k = 56
theta_deg = 315.0
si = 0
sq = 1
i = 10
q = 10
