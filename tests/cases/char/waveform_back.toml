# Case of tests/char.test: a waveform whose third point comes before its second
[models]
waveform = [[0, 0], [0.5, 0.6], [0.4, 0.7], [1, 1]]
