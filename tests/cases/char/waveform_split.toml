# Case of tests/char.test: a waveform written over two lines
[models]
waveform = [[0, 0],
    [1, 1]]
