# Template whose site dict is never closed, which must fail
library abtrack_hd
height 2.72
site {
    name unithd
    width 0.46
met1_pitch 0.34
