magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 20 20 1544 176
<< scnmos >>
rect 79 47 109 177
rect 183 47 213 177
rect 267 47 297 177
rect 471 47 501 177
rect 555 47 585 177
rect 639 47 669 177
rect 723 47 753 177
rect 911 47 941 177
rect 995 47 1025 177
rect 1079 47 1109 177
rect 1163 47 1193 177
rect 1247 47 1277 177
rect 1331 47 1361 177
rect 1415 47 1445 177
<< scpmoshvt >>
rect 79 371 109 497
rect 174 413 204 497
rect 258 413 288 497
rect 342 413 372 497
rect 426 413 456 497
rect 1415 371 1445 497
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
rect 297 89 365 177
rect 297 55 313 89
rect 347 55 365 89
rect 297 47 365 55
rect 419 137 471 177
rect 419 103 427 137
rect 461 103 471 137
rect 419 47 471 103
rect 501 153 555 177
rect 501 119 511 153
rect 545 119 555 153
rect 501 47 555 119
rect 585 137 639 177
rect 585 103 595 137
rect 629 103 639 137
rect 585 47 639 103
rect 669 153 723 177
rect 669 119 679 153
rect 713 119 723 153
rect 669 47 723 119
rect 753 137 805 177
rect 753 103 763 137
rect 797 103 805 137
rect 753 47 805 103
rect 859 137 911 177
rect 859 103 867 137
rect 901 103 911 137
rect 859 47 911 103
rect 941 137 995 177
rect 941 103 951 137
rect 985 103 995 137
rect 941 47 995 103
rect 1025 153 1079 177
rect 1025 119 1035 153
rect 1069 119 1079 153
rect 1025 47 1079 119
rect 1109 137 1163 177
rect 1109 103 1119 137
rect 1153 103 1163 137
rect 1109 47 1163 103
rect 1193 137 1247 177
rect 1193 103 1203 137
rect 1237 103 1247 137
rect 1193 47 1247 103
rect 1277 153 1331 177
rect 1277 119 1287 153
rect 1321 119 1331 153
rect 1277 47 1331 119
rect 1361 137 1415 177
rect 1361 103 1371 137
rect 1405 103 1415 137
rect 1361 47 1415 103
rect 1445 137 1509 177
rect 1445 103 1463 137
rect 1497 103 1509 137
rect 1445 47 1509 103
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
rect 109 413 174 428
rect 204 462 258 497
rect 204 428 214 462
rect 248 428 258 462
rect 204 413 258 428
rect 288 462 342 497
rect 288 428 298 462
rect 332 428 342 462
rect 288 413 342 428
rect 372 462 426 497
rect 372 428 382 462
rect 416 428 426 462
rect 372 413 426 428
rect 456 462 508 497
rect 456 428 466 462
rect 500 428 508 462
rect 456 413 508 428
rect 1363 485 1415 497
rect 1363 451 1371 485
rect 1405 451 1415 485
rect 1363 417 1415 451
rect 109 371 159 413
rect 1363 383 1371 417
rect 1405 383 1415 417
rect 1363 371 1415 383
rect 1445 485 1509 497
rect 1445 451 1463 485
rect 1497 451 1509 485
rect 1445 417 1509 451
rect 1445 383 1463 417
rect 1497 383 1509 417
rect 1445 371 1509 383
<< ndiffc >>
rect 35 103 69 137
rect 129 103 163 137
rect 223 103 257 137
rect 313 55 347 89
rect 427 103 461 137
rect 511 119 545 153
rect 595 103 629 137
rect 679 119 713 153
rect 763 103 797 137
rect 867 103 901 137
rect 951 103 985 137
rect 1035 119 1069 153
rect 1119 103 1153 137
rect 1203 103 1237 137
rect 1287 119 1321 153
rect 1371 103 1405 137
rect 1463 103 1497 137
<< pdiffc >>
rect 35 451 69 485
rect 35 383 69 417
rect 124 428 158 462
rect 214 428 248 462
rect 298 428 332 462
rect 382 428 416 462
rect 466 428 500 462
rect 1371 451 1405 485
rect 1371 383 1405 417
rect 1463 451 1497 485
rect 1463 383 1497 417
<< poly >>
rect 79 497 109 523
rect 174 497 204 523
rect 258 497 288 523
rect 342 497 372 523
rect 426 497 456 523
rect 1415 497 1445 523
rect 79 352 109 371
rect 174 352 204 413
rect 258 352 288 413
rect 79 322 288 352
rect 342 361 372 413
rect 426 361 456 413
rect 342 351 456 361
rect 79 265 109 322
rect 342 317 382 351
rect 416 317 456 351
rect 342 307 456 317
rect 1415 265 1445 371
rect 75 249 141 265
rect 75 215 91 249
rect 125 215 141 249
rect 75 199 141 215
rect 183 249 297 265
rect 183 215 223 249
rect 257 215 297 249
rect 183 199 297 215
rect 79 177 109 199
rect 183 177 213 199
rect 267 177 297 199
rect 471 249 585 265
rect 471 215 511 249
rect 545 215 585 249
rect 471 199 585 215
rect 471 177 501 199
rect 555 177 585 199
rect 639 249 753 265
rect 639 215 679 249
rect 713 215 753 249
rect 639 199 753 215
rect 899 249 953 265
rect 899 215 909 249
rect 943 215 953 249
rect 899 199 953 215
rect 995 249 1109 265
rect 995 215 1035 249
rect 1069 215 1109 249
rect 995 199 1109 215
rect 1151 249 1205 265
rect 1151 215 1161 249
rect 1195 215 1205 249
rect 1151 199 1205 215
rect 1247 249 1361 265
rect 1247 215 1287 249
rect 1321 215 1361 249
rect 1247 199 1361 215
rect 1403 249 1457 265
rect 1403 215 1413 249
rect 1447 215 1457 249
rect 1403 199 1457 215
rect 639 177 669 199
rect 723 177 753 199
rect 911 177 941 199
rect 995 177 1025 199
rect 1079 177 1109 199
rect 1163 177 1193 199
rect 1247 177 1277 199
rect 1331 177 1361 199
rect 1415 177 1445 199
rect 79 21 109 47
rect 183 21 213 47
rect 267 21 297 47
rect 471 21 501 47
rect 555 21 585 47
rect 639 21 669 47
rect 723 21 753 47
rect 911 21 941 47
rect 995 21 1025 47
rect 1079 21 1109 47
rect 1163 21 1193 47
rect 1247 21 1277 47
rect 1331 21 1361 47
rect 1415 21 1445 47
<< polycont >>
rect 382 317 416 351
rect 91 215 125 249
rect 223 215 257 249
rect 511 215 545 249
rect 679 215 713 249
rect 909 215 943 249
rect 1035 215 1069 249
rect 1161 215 1195 249
rect 1287 215 1321 249
rect 1413 215 1447 249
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
rect 1535 527 1564 561
rect 17 451 35 485
rect 69 451 85 485
rect 17 417 85 451
rect 17 383 35 417
rect 69 383 85 417
rect 124 462 158 527
rect 124 412 158 428
rect 214 462 248 478
rect 17 153 51 383
rect 214 375 248 428
rect 298 462 332 527
rect 298 412 332 428
rect 382 462 416 478
rect 382 412 416 428
rect 466 462 500 527
rect 466 412 500 428
rect 1371 485 1405 527
rect 1371 417 1405 451
rect 1447 451 1463 485
rect 1497 451 1519 485
rect 1447 417 1519 451
rect 1447 383 1463 417
rect 1497 383 1519 417
rect 214 341 250 375
rect 284 351 416 375
rect 1371 367 1405 383
rect 284 341 382 351
rect 214 335 382 341
rect 382 301 416 317
rect 91 249 125 265
rect 91 199 125 215
rect 183 249 297 265
rect 183 215 223 249
rect 257 215 297 249
rect 183 199 297 215
rect 471 249 585 265
rect 471 215 511 249
rect 545 215 585 249
rect 471 199 585 215
rect 639 249 753 265
rect 639 215 679 249
rect 713 215 753 249
rect 639 199 753 215
rect 909 249 943 301
rect 995 267 1109 301
rect 1035 249 1069 267
rect 1035 199 1069 215
rect 1161 249 1195 301
rect 1247 249 1361 265
rect 1247 215 1287 249
rect 1321 215 1361 249
rect 1247 199 1361 215
rect 1413 249 1447 265
rect 1413 199 1447 215
rect 17 137 69 153
rect 17 103 35 137
rect 17 87 69 103
rect 129 137 163 153
rect 129 17 163 103
rect 223 137 461 157
rect 257 123 427 137
rect 223 87 257 103
rect 495 153 561 157
rect 495 119 511 153
rect 545 119 561 153
rect 595 137 629 157
rect 297 55 313 89
rect 347 55 363 89
rect 427 85 461 103
rect 663 153 729 157
rect 663 119 679 153
rect 713 119 729 153
rect 763 137 797 157
rect 595 85 629 103
rect 763 85 797 103
rect 313 17 347 55
rect 427 51 797 85
rect 867 137 901 153
rect 867 17 901 103
rect 951 137 985 157
rect 1019 153 1085 157
rect 1019 119 1035 153
rect 1069 119 1085 153
rect 1119 137 1153 157
rect 1271 153 1337 157
rect 1485 153 1519 383
rect 951 85 985 103
rect 1119 85 1153 103
rect 951 51 1153 85
rect 1203 137 1237 153
rect 1271 119 1287 153
rect 1321 119 1337 153
rect 1371 137 1405 153
rect 1203 17 1237 103
rect 1371 17 1405 103
rect 1463 137 1519 153
rect 1497 103 1519 137
rect 1463 87 1519 103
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
rect 1535 -17 1564 17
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
rect 382 428 416 462
rect 250 341 284 375
rect 91 215 125 249
rect 909 215 943 227
rect 909 193 943 215
rect 1161 215 1195 227
rect 1161 193 1195 215
rect 1413 215 1447 249
rect 511 119 545 153
rect 679 119 713 153
rect 1035 119 1069 153
rect 1287 119 1321 153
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
<< metal1 >>
rect 0 561 1564 592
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
rect 1535 527 1564 561
rect 0 496 1564 527
rect 85 462 428 468
rect 85 428 382 462
rect 416 428 428 462
rect 85 422 428 428
rect 85 249 131 422
rect 238 375 1453 381
rect 238 341 250 375
rect 284 341 1453 375
rect 238 335 1453 341
rect 85 215 91 249
rect 125 215 131 249
rect 1407 249 1453 335
rect 85 159 131 215
rect 897 227 1207 233
rect 897 193 909 227
rect 943 193 1161 227
rect 1195 193 1207 227
rect 897 187 1207 193
rect 1407 215 1413 249
rect 1447 215 1453 249
rect 1407 159 1453 215
rect 85 153 725 159
rect 85 119 511 153
rect 545 119 679 153
rect 713 119 725 153
rect 85 113 725 119
rect 1023 153 1453 159
rect 1023 119 1035 153
rect 1069 119 1287 153
rect 1321 119 1453 153
rect 1023 113 1453 119
rect 0 17 1564 48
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
rect 1535 -17 1564 17
rect 0 -48 1564 -17
<< labels >>
flabel locali s 999 267 1033 301 0 FreeSans 200 0 0 0 A1
port 1 nsew signal input
flabel locali s 475 215 509 249 0 FreeSans 200 0 0 0 A1_N
port 2 nsew signal input
flabel locali s 909 267 943 301 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 1161 267 1195 301 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 643 215 677 249 0 FreeSans 200 0 0 0 A2_N
port 4 nsew signal input
flabel locali s 1251 215 1285 249 0 FreeSans 200 0 0 0 B1
port 5 nsew signal input
flabel locali s 187 215 221 249 0 FreeSans 200 0 0 0 B1_N
port 6 nsew signal input
flabel metal1 s 0 -48 1564 48 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 100 60 170 100 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell s 100 300 170 340 0 FreeSans 200 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal1 s 0 496 1564 592 0 FreeSans 200 0 0 0 VPWR
port 10 nsew power bidirectional abutment
flabel locali s 1485 250 1519 284 0 FreeSans 200 0 0 0 X
port 11 nsew signal output
flabel locali s 17 250 51 284 0 FreeSans 200 0 0 0 X_N
port 12 nsew signal output
rlabel locali s 300 341 340 375 0 nx
rlabel locali s 495 123 511 153 0 nxn
rlabel locali s 985 51 1115 85 0 t1
rlabel locali s 461 51 595 85 0 c1
<< properties >>
string FIXED_BBOX 0 0 1564 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1564 544
string MASKHINTS_NPC 362 269 436 371 0 195 1564 269
string MASKHINTS_NSDM 0 -38 1564 203
string MASKHINTS_PSDM 0 271 1564 582
<< end >>
