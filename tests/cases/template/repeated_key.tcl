# Template that gives height twice, which must fail
library abtrack_hd
height 2.72
height 4.07
