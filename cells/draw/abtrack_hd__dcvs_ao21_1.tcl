# abtrack_hd__dcvs_ao21_1 layout

# Magic runs this script through scripts/draw_cell.sh. The nfets are three
# strips at 0.65 um: the X_N output with both B1_N fingers, the A1_N and
# A2_N fingers, and the true tree with the X output. Only A2 is split, and a
# met1 bar joins its two pads. The keepers sit over the first two strips as
# two 0.42 um fingers each, so the complement pins reach the router at their
# pads.

source [file join [file dirname [info script]] draw.tcl]

draw::start abtrack_hd__dcvs_ao21_1 17

# Draw nfet strips
draw::rect ndiff 27 47 365 177
draw::rect ndiff 419 47 805 177
draw::rect ndiff 859 47 1509 177
foreach x {79 183 267 471 555 639 723 911 995 1079 1163 1247 1331 1415} {
    draw::gate scnmos $x 47 177
}
foreach {x y} {35 103  129 103  223 103  313 55  427 103  511 119  595 103  679 119  763 103
               867 103  951 103  1035 119  1119 103  1203 103  1287 119  1371 103  1463 103} {
    draw::contact ndiffc $x $y
}

# Draw pfet row
# The X_N output pfet is taller than the keepers beside it, so the shared
# VPWR diffusion steps up 15 units clear of the first keeper's poly.
draw::rect pdiff 27 337 159 497
draw::rect pdiff 124 413 508 497
draw::gate scpmoshvt 79 337 497
foreach x {174 258 342 426} {
    draw::gate scpmoshvt $x 413 497
}
draw::rect pdiff 1363 337 1509 497
draw::gate scpmoshvt 1415 337 497
foreach {x y} {35 383  35 451  124 428  214 428  298 428  382 428  466 428
               1371 383  1371 451  1463 383  1463 451} {
    draw::contact pdiffc $x $y
}

# Draw gate pads
# The X_N pad is wider on its right, so that the nxn met1 above its contact
# stays clear of an mcon on the X_N pin at the cell edge.
foreach {x1 x2} {75 141  471 585  639 753  899 953  995 1109  1151 1205
                 1247 1361  1403 1457} {
    draw::rect poly $x1 199 $x2 265
}

# Draw the B1_N pad
# A low bar joins both B1_N gates and the contact sits at its right end,
# with 0.08 um of poly on its sides and 0.05 um above, so that the pfet
# gate link over the bar keeps 0.21 um from it.
draw::rect poly 183 199 297 229
draw::rect poly 246 205 312 259
foreach x {79 183 267 471 555 639 723 911 995 1079 1163 1247 1331 1415} {
    draw::rect poly $x 177 [expr {$x + 30}] 199
}
foreach x {91 262 511 679 909 1035 1161 1287 1413} {
    draw::contact polycont $x 215
}

# Draw pfet gate links
# The nxn line of the X_N output rises from its pad to the X_N pfet and
# feeds the keeper fingers of nx through a bar under the row. The keeper
# fingers of nxn share a pad of their own.
# Under the 0.8 um X_N pfet the bar would pass 0.135 um over the X_N pad,
# short of poly.2, so the poly fills that gap. The bar steps up 0.045 um past
# the X_N pfet to clear the B1_N contact.
draw::rect poly 79 265 141 322
draw::rect poly 79 292 204 322
draw::rect poly 174 301 288 331
draw::rect poly 174 331 204 387
draw::rect poly 258 331 288 387
draw::rect poly 342 307 456 361
draw::rect poly 342 361 372 387
draw::rect poly 426 361 456 387
draw::contact polycont 382 317
draw::rect poly 1415 265 1445 311

# Draw ground columns
foreach x {129 867 1203 1371} {
    draw::rect locali $x -17 [expr {$x + 34}] 153
}

# Draw the last ground contact of the first strip low, so that the c1 link
# passes over it
draw::rect locali 313 -17 347 89
draw::rect locali 297 55 363 89

# Draw tree node links
draw::rect locali 223 87 257 157
draw::rect locali 223 123 461 157
foreach x {427 595 763 951 1119} {
    draw::rect locali $x 51 [expr {$x + 34}] 157
}
draw::rect locali 427 51 797 85
draw::rect locali 951 51 1153 85
foreach x {495 663 1019 1271} {
    draw::rect locali $x 119 [expr {$x + 66}] 157
}

# Draw outputs
draw::rect locali 35 87 69 153
draw::rect locali 17 87 51 485
draw::rect locali 19 383 85 485
draw::rect locali 1463 87 1497 153
draw::rect locali 1485 87 1519 485
draw::rect locali 1447 383 1519 485

# Draw supply columns of the pfet row
foreach x {124 298 466} {
    draw::rect locali $x 412 [expr {$x + 34}] 561
}
draw::rect locali 1371 367 1405 561

# Draw input pads
draw::rect locali 91 199 125 265
draw::rect locali 183 199 297 265
draw::rect locali 471 199 585 265
draw::rect locali 639 199 753 265
draw::rect locali 909 193 943 301
draw::rect locali 1161 193 1195 301
draw::rect locali 1035 199 1069 301
draw::rect locali 995 267 1109 304
draw::rect locali 1247 199 1361 265
draw::rect locali 1408 199 1447 265

# Draw keeper links on li
draw::rect locali 214 335 248 478
draw::rect locali 214 335 416 375
draw::rect locali 382 301 416 375
draw::rect locali 382 412 416 478
draw::rect locali 248 335 284 381

# Draw li to met1 contacts
foreach {x y} {94 215  511 119  679 119  382 428  250 347  1035 119  1287 119  1408 215
               909 193  1161 193} {
    draw::contact viali $x $y
}

# Draw met1 nets
draw::rect metal1 88 113 134 468
draw::rect metal1 88 113 725 159
draw::rect metal1 88 422 428 468
draw::rect metal1 238 341 1448 387
draw::rect metal1 1402 113 1448 387
draw::rect metal1 1023 113 1448 159
draw::rect metal1 897 187 1207 233

# Label ports and inner nets
draw::pin A1 1 locali 999 267 1033 301 input signal
draw::pin A1_N 2 locali 475 215 509 249 input signal
draw::pin A2 3 locali 909 267 943 301 input signal
draw::pin A2 3 locali 1161 267 1195 301 input signal
draw::pin A2_N 4 locali 643 215 677 249 input signal
draw::pin B1 5 locali 1251 215 1285 249 input signal
draw::pin B1_N 6 locali 187 215 221 249 input signal
draw::supplies 7
draw::pin X 11 locali 1485 250 1519 284 output signal
draw::pin X_N 12 locali 17 250 51 284 output signal
draw::net nx locali 300 341 340 375
draw::net nxn locali 495 123 511 153
draw::net t1 locali 985 51 1115 85
draw::net c1 locali 461 51 595 85

# Join the nitride cut of the keeper pad to the row's band, because the
# cut around that contact would sit under 0.27 um from the band
draw::hint NPC 362 269 436 371

draw::finish $env(DRAW_OUTPUT)
