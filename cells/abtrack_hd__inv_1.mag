magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 40 20 236 170
<< scnmos >>
rect 120 47 150 157
<< scpmoshvt >>
rect 120 329 150 497
<< ndiff >>
rect 62 47 120 157
rect 150 47 208 157
<< pdiff >>
rect 62 329 120 497
rect 150 329 208 497
<< ndiffc >>
rect 70 85 104 119
rect 166 85 200 119
<< pdiffc >>
rect 70 349 104 383
rect 70 417 104 451
rect 166 349 200 383
rect 166 417 200 451
<< poly >>
rect 120 157 150 199
rect 37 199 150 265
rect 120 265 150 329
rect 120 21 150 47
rect 120 497 150 523
<< polycont >>
rect 47 215 81 249
<< locali >>
rect 0 -17 276 17
rect 70 17 104 135
rect 0 527 276 561
rect 70 333 104 527
rect 17 199 132 265
rect 166 69 200 467
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
<< labels >>
flabel locali s 47 215 81 249 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 100 20 170 60 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 100 500 170 560 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 496 276 592 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 166 216 200 250 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NPC 0 195 276 269
<< end >>
