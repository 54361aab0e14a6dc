# Template with a key that has no value, which must fail
library abtrack_hd
height
site {name unithd width 0.46}
