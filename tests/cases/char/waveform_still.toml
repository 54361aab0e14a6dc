# Case of tests/char.test: a waveform with two points at the same time
[models]
waveform = [[0, 0], [0.5, 0.5], [0.5, 0.6], [1, 1]]
