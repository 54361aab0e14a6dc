# abtrack_hd__dcvs_xor2_1 layout

# Magic runs this script through scripts/draw_cell.sh. The cell is one nfet
# strip of 18 gates at 0.65 um, with both trees in one Euler path, and a
# high-threshold pfet row. Each keeper is two 0.495 um fingers, and each output
# pfet one 0.8 um finger at the top of the row's pfet band.

# The X pfet reaches too low for a poly bar from its gate to the keepers
# beside it, which would have to keep 0.21 um from the gate pads below and
# 0.075 um from the pfet diffusion above. Each keeper pair therefore needs a
# pad and contact of its own under the row. The two pads and the crossing of
# nx and nxn do not fit between the X pfet and the riser of the first B
# finger in 18 sites, so the ground source before that finger is one site
# wider, with a second contact, and the cell is 19 sites.

source [file join [file dirname [info script]] draw.tcl]

draw::start abtrack_hd__dcvs_xor2_1 19

# Draw nfet strip
draw::rect ndiff 27 47 1721 177
foreach x {79 183 267 351 435 611 695 779 863 947 1031 1115 1199 1283 1367 1451 1535 1639} {
    draw::gate scnmos $x 47 177
}
foreach {x y} {35 103  129 103  223 103  307 119  391 103  475 103  567 103  651 103  735 119
               819 103  903 103  987 103  1071 119  1155 103  1239 103  1323 103  1407 119
               1491 103  1585 103  1679 103} {
    draw::contact ndiffc $x $y
}

# Draw pfet row
# The X pfet is taller than the keepers beside it, so the shared VPWR
# diffusion steps up 15 units clear of the first keeper's poly.
draw::rect pdiff 27 337 159 497
draw::rect pdiff 124 398 508 497
draw::gate scpmoshvt 79 337 497
foreach x {174 258 342 426} {
    draw::gate scpmoshvt $x 398 497
}
draw::rect pdiff 1587 337 1721 497
draw::gate scpmoshvt 1639 337 497
foreach {x y} {35 383  35 451  124 428  214 428  298 428  382 428  466 428
               1595 383  1595 451  1679 383  1679 451} {
    draw::contact pdiffc $x $y
}

# Draw gate pads
foreach {x1 x2} {75 129  171 225  267 381  423 477  695 809  863 977  1031 1145
                 1271 1325  1367 1481  1619 1673} {
    draw::rect poly $x1 199 $x2 265
}
foreach x {79 183 267 351 435 695 779 1031 1115 1283 1367 1451 1639} {
    draw::rect poly $x 177 [expr {$x + 30}] 199
}
foreach x {85 181 307 433 735 903 1071 1281 1407 1629} {
    draw::contact polycont $x 215
}

# Draw poly bars of B and B_N
foreach x {611 863 947 1199 1283 1535} {
    draw::rect poly $x 177 [expr {$x + 30}] 337
}
draw::rect poly 611 307 1229 337
draw::rect poly 1283 307 1565 337
draw::rect poly 1166 307 1232 361
draw::contact polycont 1182 317

# Draw pfet gate links
# The keeper fingers of nxn share a pad on nx, and those of nx a pad on nxn,
# both under the row.
draw::rect poly 79 265 109 311
draw::rect poly 174 307 288 361
draw::rect poly 174 361 204 372
draw::rect poly 258 361 288 372
draw::contact polycont 214 317
draw::rect poly 342 307 516 361
draw::rect poly 342 361 372 372
draw::rect poly 426 361 456 372
draw::contact polycont 466 317
draw::rect poly 1639 265 1669 311

# Draw ground columns and tree node links
foreach x {129 475 567 903 1239 1585} {
    draw::rect locali $x -17 [expr {$x + 34}] 153
}
foreach {left right} {223 391  651 819  987 1155  1323 1491} {
    draw::rect locali $left 51 [expr {$left + 34}] 153
    draw::rect locali $right 51 [expr {$right + 34}] 153
    draw::rect locali $left 51 [expr {$right + 34}] 85
}
foreach x {291 719 1055 1391} {
    draw::rect locali $x 119 [expr {$x + 66}] 157
}

# Draw outputs
draw::rect locali 35 87 69 165
draw::rect locali 17 131 51 483
draw::rect locali 17 383 85 485
draw::rect locali 1679 87 1713 165
draw::rect locali 1697 131 1731 345
draw::rect locali 1663 333 1731 485

# Draw supply columns of the pfet row
foreach x {124 298 466} {
    draw::rect locali $x 412 [expr {$x + 34}] 561
}
draw::rect locali 1595 367 1629 561

# Draw input pads
draw::rect locali 85 199 131 265
draw::rect locali 181 193 215 265
draw::rect locali 307 199 341 301
draw::rect locali 433 193 467 265
draw::rect locali 735 199 769 443
draw::rect locali 903 199 937 375
draw::rect locali 1071 199 1105 375
draw::rect locali 1182 301 1216 369
draw::rect locali 1281 193 1315 301
draw::rect locali 1407 199 1441 443
draw::rect locali 735 409 1441 443
draw::rect locali 1583 199 1663 265

# Draw keeper pads and drains on li
draw::rect locali 214 301 248 375
draw::rect locali 214 412 248 478
draw::rect locali 382 341 416 478
draw::rect locali 450 317 594 351
draw::rect locali 560 317 594 478

# Draw li to met1 contacts
foreach {x y} {307 119  735 119  1071 119  1407 119  94 215  181 193  307 267  433 193
               1071 267  1281 193  1583 215  214 341  382 341  214 428  560 428} {
    draw::contact viali $x $y
}

# Draw met1 nets
# The nx line takes the lower track over the keepers and nxn the upper. The
# nxn met1 to the X_N pad stops short of the X_N pin.
draw::rect metal1 88 113 781 159
draw::rect metal1 88 113 134 381
draw::rect metal1 88 335 428 381
draw::rect metal1 169 187 1327 233
draw::rect metal1 295 261 1117 307
draw::rect metal1 1059 113 1558 159
draw::rect metal1 1512 113 1558 468
draw::rect metal1 1512 209 1629 255
draw::rect metal1 202 422 1558 468

# Label ports and inner nets
draw::pin A 1 locali 1071 341 1105 375 input signal
draw::pin A_N 2 locali 735 341 769 375 input signal
draw::pin B 3 locali 903 341 937 375 input signal
draw::pin B 3 locali 1182 317 1216 351 input signal
draw::pin B_N 4 locali 1281 267 1315 301 input signal
draw::supplies 5
draw::pin X 9 locali 35 415 69 449 output signal
draw::pin X_N 10 locali 1679 415 1713 449 output signal
draw::net nx locali 291 119 357 157
draw::net nxn locali 1055 119 1121 157
draw::net t1 locali 223 51 425 85
draw::net t2 locali 651 51 853 85
draw::net c1 locali 987 51 1189 85
draw::net c2 locali 1323 51 1525 85

# Join the nitride cut of the nxn keeper pad to the row's band, because the
# cut around that contact would sit under 0.27 um from the band
draw::hint NPC 446 269 520 371

draw::finish $env(DRAW_OUTPUT)
