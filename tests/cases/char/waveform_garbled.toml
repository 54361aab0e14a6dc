# Case of tests/char.test: a waveform point that is not a number
[models]
waveform = [[0, 0], [0.5, x], [1, 1]]
