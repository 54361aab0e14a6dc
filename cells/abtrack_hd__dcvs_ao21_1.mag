magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 261 1418 582
<< pwell >>
rect 40 20 240 70
<< scnmos >>
rect 79 89 109 173
rect 183 89 213 173
rect 267 89 297 173
rect 351 89 381 173
rect 435 89 465 173
rect 519 89 549 173
rect 603 89 633 173
rect 699 89 729 173
rect 783 89 813 173
rect 867 89 897 173
rect 951 89 981 173
rect 1047 89 1077 173
rect 1235 89 1265 173
<< scpmoshvt >>
rect 79 329 109 497
rect 585 413 615 497
rect 693 413 723 497
rect 1235 329 1265 497
<< ndiff >>
rect 27 135 79 173
rect 27 101 35 135
rect 69 101 79 135
rect 27 89 79 101
rect 109 135 183 173
rect 109 101 129 135
rect 163 101 183 135
rect 109 89 183 101
rect 213 135 267 173
rect 213 101 223 135
rect 257 101 267 135
rect 213 89 267 101
rect 297 153 351 173
rect 297 119 307 153
rect 341 119 351 153
rect 297 89 351 119
rect 381 135 435 173
rect 381 101 391 135
rect 425 101 435 135
rect 381 89 435 101
rect 465 153 519 173
rect 465 119 475 153
rect 509 119 519 153
rect 465 89 519 119
rect 549 135 603 173
rect 549 101 559 135
rect 593 101 603 135
rect 549 89 603 101
rect 633 135 699 173
rect 633 101 649 135
rect 683 101 699 135
rect 633 89 699 101
rect 729 135 783 173
rect 729 101 739 135
rect 773 101 783 135
rect 729 89 783 101
rect 813 153 867 173
rect 813 119 823 153
rect 857 119 867 153
rect 813 89 867 119
rect 897 135 951 173
rect 897 101 907 135
rect 941 101 951 135
rect 897 89 951 101
rect 981 135 1047 173
rect 981 101 997 135
rect 1031 101 1047 135
rect 981 89 1047 101
rect 1077 153 1129 173
rect 1077 119 1087 153
rect 1121 119 1129 153
rect 1077 89 1129 119
rect 1183 135 1235 173
rect 1183 101 1191 135
rect 1225 101 1235 135
rect 1183 89 1235 101
rect 1265 135 1345 173
rect 1265 101 1301 135
rect 1335 101 1345 135
rect 1265 89 1345 101
<< pdiff >>
rect 27 447 79 497
rect 27 413 35 447
rect 69 413 79 447
rect 27 379 79 413
rect 27 345 35 379
rect 69 345 79 379
rect 27 329 79 345
rect 109 447 163 497
rect 109 413 119 447
rect 153 413 163 447
rect 507 483 585 497
rect 507 449 515 483
rect 549 449 585 483
rect 507 413 585 449
rect 615 483 693 497
rect 615 449 637 483
rect 671 449 693 483
rect 615 413 693 449
rect 723 483 801 497
rect 723 449 751 483
rect 785 449 801 483
rect 723 413 801 449
rect 1181 447 1235 497
rect 1181 413 1191 447
rect 1225 413 1235 447
rect 109 379 163 413
rect 109 345 119 379
rect 153 345 163 379
rect 1181 379 1235 413
rect 109 329 163 345
rect 1181 345 1191 379
rect 1225 345 1235 379
rect 1181 329 1235 345
rect 1265 447 1345 497
rect 1265 413 1301 447
rect 1335 413 1345 447
rect 1265 379 1345 413
rect 1265 345 1301 379
rect 1335 345 1345 379
rect 1265 329 1345 345
<< ndiffc >>
rect 35 101 69 135
rect 129 101 163 135
rect 223 101 257 135
rect 307 119 341 153
rect 391 101 425 135
rect 475 119 509 153
rect 559 101 593 135
rect 649 101 683 135
rect 739 101 773 135
rect 823 119 857 153
rect 907 101 941 135
rect 997 101 1031 135
rect 1087 119 1121 153
rect 1191 101 1225 135
rect 1301 101 1335 135
<< pdiffc >>
rect 35 413 69 447
rect 35 345 69 379
rect 119 413 153 447
rect 515 449 549 483
rect 637 449 671 483
rect 751 449 785 483
rect 1191 413 1225 447
rect 119 345 153 379
rect 1191 345 1225 379
rect 1301 413 1335 447
rect 1301 345 1335 379
<< poly >>
rect 79 497 109 523
rect 585 497 615 523
rect 693 497 723 523
rect 1235 497 1265 523
rect 585 357 615 413
rect 693 357 723 413
rect 567 347 633 357
rect 79 261 109 329
rect 291 317 357 327
rect 291 283 307 317
rect 341 283 357 317
rect 75 245 129 261
rect 75 211 85 245
rect 119 211 129 245
rect 75 195 129 211
rect 171 245 225 261
rect 171 211 181 245
rect 215 211 225 245
rect 291 236 357 283
rect 459 317 525 327
rect 459 283 475 317
rect 509 283 525 317
rect 567 313 583 347
rect 617 313 633 347
rect 567 303 633 313
rect 675 347 741 357
rect 675 313 691 347
rect 725 313 741 347
rect 675 303 741 313
rect 807 317 873 327
rect 459 236 525 283
rect 807 283 823 317
rect 857 283 873 317
rect 591 245 645 261
rect 171 195 225 211
rect 79 173 109 195
rect 183 173 213 195
rect 267 188 381 236
rect 267 173 297 188
rect 351 173 381 188
rect 435 188 549 236
rect 591 211 601 245
rect 635 211 645 245
rect 591 195 645 211
rect 687 245 741 261
rect 687 211 697 245
rect 731 211 741 245
rect 807 236 873 283
rect 1235 261 1265 329
rect 939 245 993 261
rect 687 195 741 211
rect 435 173 465 188
rect 519 173 549 188
rect 603 173 633 195
rect 699 173 729 195
rect 783 188 897 236
rect 939 211 949 245
rect 983 211 993 245
rect 939 195 993 211
rect 1035 245 1089 261
rect 1035 211 1045 245
rect 1079 211 1089 245
rect 1035 195 1089 211
rect 1223 245 1277 261
rect 1223 211 1233 245
rect 1267 211 1277 245
rect 1223 195 1277 211
rect 783 173 813 188
rect 867 173 897 188
rect 951 173 981 195
rect 1047 173 1077 195
rect 1235 173 1265 195
rect 79 63 109 89
rect 183 63 213 89
rect 267 63 297 89
rect 351 63 381 89
rect 435 63 465 89
rect 519 63 549 89
rect 603 63 633 89
rect 699 63 729 89
rect 783 63 813 89
rect 867 63 897 89
rect 951 63 981 89
rect 1047 63 1077 89
rect 1235 63 1265 89
<< polycont >>
rect 307 283 341 317
rect 85 211 119 245
rect 181 211 215 245
rect 475 283 509 317
rect 583 313 617 347
rect 691 313 725 347
rect 823 283 857 317
rect 601 211 635 245
rect 697 211 731 245
rect 949 211 983 245
rect 1045 211 1079 245
rect 1233 211 1267 245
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
rect 1351 527 1380 561
rect 17 447 69 463
rect 17 413 35 447
rect 17 379 69 413
rect 17 345 35 379
rect 17 329 69 345
rect 119 447 153 527
rect 637 483 671 527
rect 499 449 515 483
rect 549 449 565 483
rect 621 449 637 483
rect 671 449 687 483
rect 735 449 751 483
rect 785 449 801 483
rect 751 415 785 449
rect 1191 447 1225 527
rect 119 379 153 413
rect 119 329 153 345
rect 583 381 777 415
rect 583 347 617 381
rect 1191 379 1225 413
rect 17 151 51 329
rect 291 283 307 317
rect 341 283 357 317
rect 459 283 475 317
rect 509 283 525 317
rect 675 313 691 347
rect 725 313 741 347
rect 1191 329 1225 345
rect 1301 447 1353 463
rect 1335 413 1353 447
rect 1301 379 1353 413
rect 1335 345 1353 379
rect 1301 329 1353 345
rect 583 297 617 313
rect 807 283 823 317
rect 857 283 873 317
rect 85 245 119 261
rect 601 245 635 261
rect 1045 245 1079 261
rect 165 211 181 245
rect 215 211 601 245
rect 681 211 697 245
rect 731 211 949 245
rect 983 211 999 245
rect 85 195 119 211
rect 601 195 635 211
rect 1045 195 1079 211
rect 1233 245 1267 261
rect 1233 195 1267 211
rect 17 135 69 151
rect 17 101 35 135
rect 17 85 69 101
rect 129 135 163 151
rect 129 17 163 101
rect 223 135 257 151
rect 291 119 307 153
rect 341 119 357 153
rect 391 135 425 151
rect 223 85 257 101
rect 459 119 475 153
rect 509 119 525 153
rect 559 135 593 151
rect 391 85 425 101
rect 559 85 593 101
rect 223 51 593 85
rect 649 135 683 151
rect 649 17 683 101
rect 739 135 773 151
rect 807 119 823 153
rect 857 119 873 153
rect 907 135 941 151
rect 739 85 773 101
rect 907 85 941 101
rect 739 51 941 85
rect 997 135 1031 151
rect 1071 119 1087 153
rect 1121 119 1137 153
rect 1319 151 1353 329
rect 1191 135 1225 151
rect 997 17 1031 101
rect 1191 17 1225 101
rect 1301 135 1353 151
rect 1335 101 1353 135
rect 1301 85 1353 101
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
rect 1351 -17 1380 17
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
rect 515 449 549 462
rect 515 428 549 449
rect 777 381 811 415
rect 691 313 725 347
rect 85 211 119 245
rect 1233 211 1267 245
rect 307 119 341 153
rect 475 119 509 153
rect 823 119 857 153
rect 1087 119 1121 153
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
<< metal1 >>
rect 0 561 1380 592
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
rect 1351 527 1380 561
rect 0 496 1380 527
rect 384 462 737 468
rect 384 428 515 462
rect 549 428 737 462
rect 384 422 737 428
rect 79 245 125 257
rect 79 211 85 245
rect 119 211 125 245
rect 79 159 125 211
rect 384 159 430 422
rect 679 347 737 422
rect 765 415 1273 421
rect 765 381 777 415
rect 811 381 1273 415
rect 765 375 1273 381
rect 679 313 691 347
rect 725 313 737 347
rect 679 307 737 313
rect 1227 245 1273 375
rect 1227 211 1233 245
rect 1267 211 1273 245
rect 1227 159 1273 211
rect 79 153 521 159
rect 79 119 307 153
rect 341 119 475 153
rect 509 119 521 153
rect 79 113 521 119
rect 811 153 1273 159
rect 811 119 823 153
rect 857 119 1087 153
rect 1121 119 1273 153
rect 811 113 1273 119
rect 0 17 1380 48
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
rect 1351 -17 1380 17
rect 0 -48 1380 -17
<< labels >>
flabel locali s 823 283 857 317 0 FreeSans 200 0 0 0 A1
port 1 nsew signal input
flabel locali s 307 283 341 317 0 FreeSans 200 0 0 0 A1_N
port 2 nsew signal input
flabel locali s 865 211 899 245 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 475 283 509 317 0 FreeSans 200 0 0 0 A2_N
port 4 nsew signal input
flabel locali s 1045 211 1079 245 0 FreeSans 200 0 0 0 B1
port 5 nsew signal input
flabel locali s 223 211 257 245 0 FreeSans 200 0 0 0 B1_N
port 6 nsew signal input
flabel metal1 s 0 -48 1380 48 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 100 20 170 60 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell s 200 500 270 560 0 FreeSans 200 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal1 s 0 496 1380 592 0 FreeSans 200 0 0 0 VPWR
port 10 nsew power bidirectional abutment
flabel locali s 1319 351 1353 385 0 FreeSans 200 0 0 0 X
port 11 nsew signal output
flabel locali s 17 351 51 385 0 FreeSans 200 0 0 0 X_N
port 12 nsew signal output
rlabel locali s 823 119 857 153 0 nx
rlabel locali s 307 119 341 153 0 nxn
rlabel locali s 739 101 773 135 0 t1
rlabel locali s 223 101 257 135 0 c1
<< properties >>
string FIXED_BBOX 0 0 1380 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1380 544
string MASKHINTS_NPC 280 269 890 367 0 195 1380 269
string MASKHINTS_NSDM 0 -38 1380 203
string MASKHINTS_PSDM 0 369 1380 582 0 271 250 369 1130 271 1380 369
<< end >>
