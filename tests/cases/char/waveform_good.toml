# Case of tests/char.test: a waveform of nine points, with comments and other tables around it
include = "signoff/hd.limits.toml"

# Input edge
[models]
waveform = [[0, 0], [0.06, 0.02], [0.35, 0.1], [0.58, 0.2], [1.07, 0.5], [1.58, 0.8], [1.86, 0.9], [2.44, 0.98], [2.68, 1]]

[[corner]]
name = "tt_025C_1v80"
