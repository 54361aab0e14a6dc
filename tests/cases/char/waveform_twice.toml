# Case of tests/char.test: two waveforms in one [models] table
[models]
waveform = [[0, 0], [1, 1]]
waveform = [[0, 0], [2, 1]]
