magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 261 1694 582
<< pwell >>
rect 20 20 1636 176
<< scnmos >>
rect 79 83 109 167
rect 183 83 213 167
rect 267 83 297 167
rect 351 83 381 167
rect 435 83 465 167
rect 519 83 549 167
rect 603 83 633 167
rect 687 83 717 167
rect 771 83 801 167
rect 855 83 885 167
rect 939 83 969 167
rect 1023 83 1053 167
rect 1107 83 1137 167
rect 1191 83 1221 167
rect 1275 83 1305 167
rect 1359 83 1389 167
rect 1443 83 1473 167
rect 1547 83 1577 167
<< scpmoshvt >>
rect 79 413 109 497
rect 163 413 193 497
rect 247 413 277 497
rect 435 413 465 497
rect 1547 329 1577 497
<< ndiff >>
rect 27 83 79 167
rect 109 83 183 167
rect 213 83 267 167
rect 297 83 351 167
rect 381 83 435 167
rect 465 83 519 167
rect 549 83 603 167
rect 633 83 687 167
rect 717 83 771 167
rect 801 83 855 167
rect 885 83 939 167
rect 969 83 1023 167
rect 1053 83 1107 167
rect 1137 83 1191 167
rect 1221 83 1275 167
rect 1305 83 1359 167
rect 1389 83 1443 167
rect 1473 83 1547 167
rect 1577 83 1629 167
<< pdiff >>
rect 27 413 79 497
rect 109 413 163 497
rect 193 413 247 497
rect 277 413 329 497
rect 383 413 435 497
rect 465 413 517 497
rect 1495 329 1547 497
rect 1577 329 1629 497
<< ndiffc >>
rect 35 103 69 137
rect 129 103 163 137
rect 223 103 257 137
rect 307 119 341 153
rect 391 103 425 137
rect 475 103 509 137
rect 559 103 593 137
rect 643 119 677 153
rect 727 103 761 137
rect 811 103 845 137
rect 895 103 929 137
rect 979 119 1013 153
rect 1063 103 1097 137
rect 1147 103 1181 137
rect 1231 103 1265 137
rect 1315 119 1349 153
rect 1399 103 1433 137
rect 1493 103 1527 137
rect 1587 103 1621 137
<< pdiffc >>
rect 35 425 69 459
rect 119 425 153 459
rect 203 425 237 459
rect 287 425 321 459
rect 391 425 425 459
rect 475 425 509 459
rect 1503 349 1537 383
rect 1503 417 1537 451
rect 1587 349 1621 383
rect 1587 417 1621 451
<< poly >>
rect 79 57 109 83
rect 183 57 213 83
rect 267 57 297 83
rect 351 57 381 83
rect 435 57 465 83
rect 519 57 549 83
rect 603 57 633 83
rect 687 57 717 83
rect 771 57 801 83
rect 855 57 885 83
rect 939 57 969 83
rect 1023 57 1053 83
rect 1107 57 1137 83
rect 1191 57 1221 83
rect 1275 57 1305 83
rect 1359 57 1389 83
rect 1443 57 1473 83
rect 1547 57 1577 83
rect 79 167 109 199
rect 183 167 213 199
rect 435 167 465 199
rect 1547 167 1577 199
rect 75 199 129 265
rect 171 199 225 265
rect 423 199 477 265
rect 1179 199 1233 265
rect 1527 199 1581 265
rect 267 167 297 199
rect 351 167 381 199
rect 267 199 381 265
rect 603 167 633 199
rect 687 167 717 199
rect 603 199 717 265
rect 771 167 801 199
rect 855 167 885 199
rect 771 199 885 265
rect 939 167 969 199
rect 1023 167 1053 199
rect 939 199 1053 265
rect 1275 167 1305 199
rect 1359 167 1389 199
rect 1275 199 1389 265
rect 519 167 549 337
rect 771 167 801 337
rect 855 167 885 337
rect 1107 167 1137 337
rect 1191 167 1221 337
rect 1443 167 1473 337
rect 519 307 1137 337
rect 1191 307 1473 337
rect 79 265 109 357
rect 79 357 277 387
rect 79 387 109 413
rect 79 497 109 523
rect 163 387 193 413
rect 163 497 193 523
rect 247 387 277 413
rect 247 497 277 523
rect 423 307 477 373
rect 435 373 465 413
rect 435 497 465 523
rect 1547 265 1577 329
rect 1547 497 1577 523
<< polycont >>
rect 85 215 119 249
rect 181 215 215 249
rect 307 215 341 249
rect 433 215 467 249
rect 643 215 677 249
rect 811 215 845 249
rect 979 215 1013 249
rect 1189 215 1223 249
rect 1315 215 1349 249
rect 1537 215 1571 249
rect 433 323 467 357
<< locali >>
rect 0 -17 1656 17
rect 0 527 1656 561
rect 129 -17 163 153
rect 223 51 257 153
rect 291 119 357 157
rect 391 51 425 153
rect 475 -17 509 153
rect 559 51 593 153
rect 627 119 693 157
rect 727 51 761 153
rect 811 -17 845 153
rect 895 51 929 153
rect 963 119 1029 157
rect 1063 51 1097 153
rect 1147 -17 1181 153
rect 1231 51 1265 153
rect 1299 119 1365 157
rect 1399 51 1433 153
rect 1493 -17 1527 153
rect 223 51 425 85
rect 559 51 761 85
rect 895 51 1097 85
rect 1231 51 1433 85
rect 35 87 69 165
rect 17 131 51 333
rect 17 299 153 333
rect 119 299 153 475
rect 1587 87 1621 165
rect 1605 131 1639 345
rect 1587 333 1639 467
rect 35 405 69 561
rect 203 405 237 561
rect 375 425 441 561
rect 1503 333 1537 561
rect 85 199 131 265
rect 181 193 215 265
rect 307 199 341 301
rect 433 193 467 265
rect 643 199 677 443
rect 811 199 845 375
rect 979 199 1013 375
rect 1189 193 1223 301
rect 1315 199 1349 443
rect 1525 199 1571 265
rect 643 409 1349 443
rect 287 339 321 475
rect 287 339 467 373
rect 433 307 467 373
rect 475 409 509 475
rect 475 425 535 459
rect 501 341 535 459
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 673 -17 707 17
rect 673 527 707 561
rect 765 -17 799 17
rect 765 527 799 561
rect 857 -17 891 17
rect 857 527 891 561
rect 949 -17 983 17
rect 949 527 983 561
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 1317 -17 1351 17
rect 1317 527 1351 561
rect 1409 -17 1443 17
rect 1409 527 1443 561
rect 1501 -17 1535 17
rect 1501 527 1535 561
rect 1593 -17 1627 17
rect 1593 527 1627 561
rect 307 119 341 153
rect 643 119 677 153
rect 979 119 1013 153
rect 1315 119 1349 153
rect 91 215 125 249
rect 181 193 215 227
rect 307 267 341 301
rect 433 193 467 227
rect 979 267 1013 301
rect 1189 193 1223 227
rect 1531 215 1565 249
rect 287 425 321 459
rect 501 341 535 375
<< metal1 >>
rect 0 -48 1656 48
rect 0 496 1656 592
rect 85 113 689 159
rect 85 113 131 381
rect 85 335 547 381
rect 967 113 1466 159
rect 1420 113 1466 465
rect 1420 209 1577 255
rect 275 419 1466 465
rect 169 187 1235 233
rect 295 261 1025 307
<< labels >>
flabel locali s 979 341 1013 375 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 643 341 677 375 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 811 341 845 375 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 1189 267 1223 301 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel metal1 s 0 -48 1656 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 100 20 170 60 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 100 500 170 560 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 496 1656 592 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali s 119 419 153 453 0 FreeSans 200 0 0 0 X
port 9 nsew signal output
flabel locali s 1587 417 1621 451 0 FreeSans 200 0 0 0 X_N
port 10 nsew signal output
rlabel locali s 291 119 357 157 0 nx
rlabel locali s 963 119 1029 157 0 nxn
rlabel locali s 223 51 425 85 0 t1
rlabel locali s 559 51 761 85 0 t2
rlabel locali s 895 51 1097 85 0 c1
rlabel locali s 1231 51 1433 85 0 c2
<< properties >>
string FIXED_BBOX 0 0 1656 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 1656 203
string MASKHINTS_PSDM 0 271 1656 582
string MASKHINTS_HVTP 0 250 1656 544
string MASKHINTS_NPC 0 195 1656 269
<< end >>
