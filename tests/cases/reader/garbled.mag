magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< ndiff >>
rect 27 47 oops 177
<< end >>
