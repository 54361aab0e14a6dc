magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 261 1694 582
<< pwell >>
rect 20 20 1636 176
<< scnmos >>
rect 79 47 109 177
rect 183 47 213 177
rect 267 47 297 177
rect 351 47 381 177
rect 435 47 465 177
rect 519 47 549 177
rect 603 47 633 177
rect 687 47 717 177
rect 771 47 801 177
rect 855 47 885 177
rect 939 47 969 177
rect 1023 47 1053 177
rect 1107 47 1137 177
rect 1191 47 1221 177
rect 1275 47 1305 177
rect 1359 47 1389 177
rect 1443 47 1473 177
rect 1547 47 1577 177
<< scpmoshvt >>
rect 79 371 109 497
rect 174 398 204 497
rect 258 398 288 497
rect 342 398 372 497
rect 426 398 456 497
rect 1547 371 1577 497
<< ndiff >>
rect 27 137 79 177
rect 27 103 35 137
rect 69 103 79 137
rect 27 47 79 103
rect 109 137 183 177
rect 109 103 129 137
rect 163 103 183 137
rect 109 47 183 103
rect 213 137 267 177
rect 213 103 223 137
rect 257 103 267 137
rect 213 47 267 103
rect 297 153 351 177
rect 297 119 307 153
rect 341 119 351 153
rect 297 47 351 119
rect 381 137 435 177
rect 381 103 391 137
rect 425 103 435 137
rect 381 47 435 103
rect 465 137 519 177
rect 465 103 475 137
rect 509 103 519 137
rect 465 47 519 103
rect 549 137 603 177
rect 549 103 559 137
rect 593 103 603 137
rect 549 47 603 103
rect 633 153 687 177
rect 633 119 643 153
rect 677 119 687 153
rect 633 47 687 119
rect 717 137 771 177
rect 717 103 727 137
rect 761 103 771 137
rect 717 47 771 103
rect 801 137 855 177
rect 801 103 811 137
rect 845 103 855 137
rect 801 47 855 103
rect 885 137 939 177
rect 885 103 895 137
rect 929 103 939 137
rect 885 47 939 103
rect 969 153 1023 177
rect 969 119 979 153
rect 1013 119 1023 153
rect 969 47 1023 119
rect 1053 137 1107 177
rect 1053 103 1063 137
rect 1097 103 1107 137
rect 1053 47 1107 103
rect 1137 137 1191 177
rect 1137 103 1147 137
rect 1181 103 1191 137
rect 1137 47 1191 103
rect 1221 137 1275 177
rect 1221 103 1231 137
rect 1265 103 1275 137
rect 1221 47 1275 103
rect 1305 153 1359 177
rect 1305 119 1315 153
rect 1349 119 1359 153
rect 1305 47 1359 119
rect 1389 137 1443 177
rect 1389 103 1399 137
rect 1433 103 1443 137
rect 1389 47 1443 103
rect 1473 137 1547 177
rect 1473 103 1493 137
rect 1527 103 1547 137
rect 1473 47 1547 103
rect 1577 137 1629 177
rect 1577 103 1587 137
rect 1621 103 1629 137
rect 1577 47 1629 103
<< pdiff >>
rect 27 485 79 497
rect 27 451 35 485
rect 69 451 79 485
rect 27 417 79 451
rect 27 383 35 417
rect 69 383 79 417
rect 27 371 79 383
rect 109 462 174 497
rect 109 428 124 462
rect 158 428 174 462
rect 109 398 174 428
rect 204 462 258 497
rect 204 428 214 462
rect 248 428 258 462
rect 204 398 258 428
rect 288 462 342 497
rect 288 428 298 462
rect 332 428 342 462
rect 288 398 342 428
rect 372 462 426 497
rect 372 428 382 462
rect 416 428 426 462
rect 372 398 426 428
rect 456 462 508 497
rect 456 428 466 462
rect 500 428 508 462
rect 456 398 508 428
rect 1495 485 1547 497
rect 1495 451 1503 485
rect 1537 451 1547 485
rect 1495 417 1547 451
rect 109 371 159 398
rect 1495 383 1503 417
rect 1537 383 1547 417
rect 1495 371 1547 383
rect 1577 485 1629 497
rect 1577 451 1587 485
rect 1621 451 1629 485
rect 1577 417 1629 451
rect 1577 383 1587 417
rect 1621 383 1629 417
rect 1577 371 1629 383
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
rect 35 451 69 485
rect 35 383 69 417
rect 124 428 158 462
rect 214 428 248 462
rect 298 428 332 462
rect 382 428 416 462
rect 466 428 500 462
rect 1503 451 1537 485
rect 1503 383 1537 417
rect 1587 451 1621 485
rect 1587 383 1621 417
<< poly >>
rect 79 497 109 523
rect 174 497 204 523
rect 258 497 288 523
rect 342 497 372 523
rect 426 497 456 523
rect 1547 497 1577 523
rect 79 352 109 371
rect 174 352 204 398
rect 258 352 288 398
rect 79 322 288 352
rect 342 361 372 398
rect 426 361 456 398
rect 342 351 456 361
rect 79 265 109 322
rect 342 317 382 351
rect 416 317 456 351
rect 1074 351 1140 361
rect 1074 337 1090 351
rect 342 307 456 317
rect 519 317 1090 337
rect 1124 317 1140 351
rect 519 307 1140 317
rect 1191 307 1473 337
rect 75 249 129 265
rect 75 215 85 249
rect 119 215 129 249
rect 75 199 129 215
rect 171 249 225 265
rect 171 215 181 249
rect 215 215 225 249
rect 171 199 225 215
rect 267 249 381 265
rect 267 215 307 249
rect 341 215 381 249
rect 267 199 381 215
rect 423 249 477 265
rect 423 215 433 249
rect 467 215 477 249
rect 423 199 477 215
rect 79 177 109 199
rect 183 177 213 199
rect 267 177 297 199
rect 351 177 381 199
rect 435 177 465 199
rect 519 177 549 307
rect 771 265 801 307
rect 855 265 885 307
rect 603 249 717 265
rect 603 215 643 249
rect 677 215 717 249
rect 603 199 717 215
rect 603 177 633 199
rect 687 177 717 199
rect 771 249 885 265
rect 771 215 811 249
rect 845 215 885 249
rect 771 199 885 215
rect 771 177 801 199
rect 855 177 885 199
rect 939 249 1053 265
rect 939 215 979 249
rect 1013 215 1053 249
rect 939 199 1053 215
rect 939 177 969 199
rect 1023 177 1053 199
rect 1107 177 1137 307
rect 1191 265 1221 307
rect 1179 249 1233 265
rect 1179 215 1189 249
rect 1223 215 1233 249
rect 1179 199 1233 215
rect 1275 249 1389 265
rect 1275 215 1315 249
rect 1349 215 1389 249
rect 1275 199 1389 215
rect 1191 177 1221 199
rect 1275 177 1305 199
rect 1359 177 1389 199
rect 1443 177 1473 307
rect 1547 265 1577 371
rect 1527 249 1581 265
rect 1527 215 1537 249
rect 1571 215 1581 249
rect 1527 199 1581 215
rect 1547 177 1577 199
rect 79 21 109 47
rect 183 21 213 47
rect 267 21 297 47
rect 351 21 381 47
rect 435 21 465 47
rect 519 21 549 47
rect 603 21 633 47
rect 687 21 717 47
rect 771 21 801 47
rect 855 21 885 47
rect 939 21 969 47
rect 1023 21 1053 47
rect 1107 21 1137 47
rect 1191 21 1221 47
rect 1275 21 1305 47
rect 1359 21 1389 47
rect 1443 21 1473 47
rect 1547 21 1577 47
<< polycont >>
rect 382 317 416 351
rect 1090 317 1124 351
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
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1656 561
rect 17 451 35 485
rect 69 451 85 485
rect 17 417 85 451
rect 17 383 35 417
rect 69 383 85 417
rect 124 462 158 527
rect 124 412 158 428
rect 214 462 248 478
rect 17 165 51 383
rect 214 369 248 428
rect 298 462 332 527
rect 298 412 332 428
rect 382 462 416 478
rect 382 412 416 428
rect 466 462 500 527
rect 1503 485 1537 527
rect 466 412 500 428
rect 560 462 594 478
rect 560 369 594 428
rect 214 351 594 369
rect 214 335 382 351
rect 416 335 594 351
rect 643 409 1349 443
rect 382 301 416 317
rect 85 249 131 265
rect 125 215 131 249
rect 85 199 131 215
rect 181 249 215 265
rect 307 249 341 267
rect 307 199 341 215
rect 433 249 467 265
rect 643 249 677 409
rect 643 199 677 215
rect 811 249 845 375
rect 811 199 845 215
rect 979 301 1013 375
rect 1090 351 1124 369
rect 1090 301 1124 317
rect 979 249 1013 267
rect 979 199 1013 215
rect 1189 249 1223 301
rect 1315 249 1349 409
rect 1503 417 1537 451
rect 1503 367 1537 383
rect 1571 451 1587 485
rect 1621 451 1639 485
rect 1571 417 1639 451
rect 1571 383 1587 417
rect 1621 383 1639 417
rect 1571 333 1639 383
rect 1315 199 1349 215
rect 1525 249 1571 265
rect 1525 215 1531 249
rect 1525 199 1571 215
rect 1605 165 1639 333
rect 17 137 69 165
rect 291 153 357 157
rect 627 153 693 157
rect 963 153 1029 157
rect 1299 153 1365 157
rect 17 131 35 137
rect 35 87 69 103
rect 129 137 163 153
rect 129 17 163 103
rect 223 137 257 153
rect 291 119 307 153
rect 341 119 357 153
rect 391 137 425 153
rect 223 85 257 103
rect 391 85 425 103
rect 223 51 425 85
rect 475 137 509 153
rect 475 17 509 103
rect 559 137 593 153
rect 627 119 643 153
rect 677 119 693 153
rect 727 137 761 153
rect 559 85 593 103
rect 727 85 761 103
rect 559 51 761 85
rect 811 137 845 153
rect 811 17 845 103
rect 895 137 929 153
rect 963 119 979 153
rect 1013 119 1029 153
rect 1063 137 1097 153
rect 895 85 929 103
rect 1063 85 1097 103
rect 895 51 1097 85
rect 1147 137 1181 153
rect 1147 17 1181 103
rect 1231 137 1265 153
rect 1299 119 1315 153
rect 1349 119 1365 153
rect 1399 137 1433 153
rect 1231 85 1265 103
rect 1399 85 1433 103
rect 1231 51 1433 85
rect 1493 137 1527 153
rect 1493 17 1527 103
rect 1587 137 1639 165
rect 1621 131 1639 137
rect 1587 87 1621 103
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 382 428 416 462
rect 560 428 594 462
rect 307 267 341 301
rect 91 215 119 249
rect 119 215 125 249
rect 181 215 215 227
rect 181 193 215 215
rect 433 215 467 227
rect 433 193 467 215
rect 979 267 1013 301
rect 1189 215 1223 227
rect 1189 193 1223 215
rect 1531 215 1537 249
rect 1537 215 1565 249
rect 307 119 341 153
rect 643 119 677 153
rect 979 119 1013 153
rect 1315 119 1349 153
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
<< metal1 >>
rect 0 561 1656 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1656 561
rect 0 496 1656 527
rect 370 462 428 468
rect 370 428 382 462
rect 416 428 428 462
rect 370 381 428 428
rect 548 462 1466 468
rect 548 428 560 462
rect 594 428 1466 462
rect 548 422 1466 428
rect 85 335 428 381
rect 85 249 131 335
rect 295 301 1025 307
rect 295 267 307 301
rect 341 267 979 301
rect 1013 267 1025 301
rect 295 261 1025 267
rect 85 215 91 249
rect 125 215 131 249
rect 1420 255 1466 422
rect 1420 249 1577 255
rect 85 159 131 215
rect 169 227 1235 233
rect 169 193 181 227
rect 215 193 433 227
rect 467 193 1189 227
rect 1223 193 1235 227
rect 169 187 1235 193
rect 1420 215 1531 249
rect 1565 215 1577 249
rect 1420 209 1577 215
rect 1420 159 1466 209
rect 85 153 689 159
rect 85 119 307 153
rect 341 119 643 153
rect 677 119 689 153
rect 85 113 689 119
rect 967 153 1466 159
rect 967 119 979 153
rect 1013 119 1315 153
rect 1349 119 1466 153
rect 967 113 1466 119
rect 0 17 1656 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
rect 0 -48 1656 -17
<< labels >>
flabel locali s 979 341 1013 375 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 643 341 677 375 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 811 341 845 375 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 1090 317 1124 351 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 1189 267 1223 301 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel metal1 s 0 -48 1656 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 100 60 170 100 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 100 300 170 340 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 496 1656 592 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali s 35 415 69 449 0 FreeSans 200 0 0 0 X
port 9 nsew signal output
flabel locali s 1587 415 1621 449 0 FreeSans 200 0 0 0 X_N
port 10 nsew signal output
rlabel locali s 291 119 307 157 0 nx
rlabel locali s 963 119 979 157 0 nxn
rlabel locali s 223 51 425 85 0 t1
rlabel locali s 559 51 761 85 0 t2
rlabel locali s 895 51 1097 85 0 c1
rlabel locali s 1231 51 1433 85 0 c2
<< properties >>
string FIXED_BBOX 0 0 1656 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1656 544
string MASKHINTS_NPC 0 195 1656 269
string MASKHINTS_NSDM 0 -38 1656 203
string MASKHINTS_PSDM 0 271 1656 582
<< end >>
