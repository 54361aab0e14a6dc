# Case of tests/char.test: a waveform key in a table other than [models]
[vars]
waveform = [[0, 0], [2, 0.9], [3, 1]]

[models]
differs = {hold = "not characterised"}
