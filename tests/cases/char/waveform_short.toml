# Case of tests/char.test: a waveform that stops at 99% of the swing
[models]
waveform = [[0, 0], [0.5, 0.5], [1, 0.99]]
