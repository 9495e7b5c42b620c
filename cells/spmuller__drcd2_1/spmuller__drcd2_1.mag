magic
tech sky130A
magscale 1 2
timestamp 1797411472
<< checkpaint >>
rect -1298 -1309 3314 1975
<< nwell >>
rect -38 332 1766 704
<< pwell >>
rect 0 0 1728 332
<< nmos >>
rect 80 51 110 135
rect 176 51 206 135
rect 275 51 305 135
rect 465 51 495 199
rect 561 51 591 199
rect 657 51 687 199
rect 753 51 783 199
rect 948 51 978 135
rect 1044 51 1074 135
rect 1140 51 1170 135
rect 1236 51 1266 135
rect 1332 51 1362 135
rect 1602 51 1632 199
<< pmos >>
rect 465 368 495 618
rect 561 368 591 618
rect 657 368 687 618
rect 753 368 783 618
rect 948 534 978 618
rect 1332 534 1362 618
rect 1602 368 1632 618
<< ndiff >>
rect 27 110 80 135
rect 27 76 35 110
rect 69 76 80 110
rect 27 51 80 76
rect 110 110 176 135
rect 110 76 126 110
rect 160 76 176 110
rect 110 51 176 76
rect 206 110 275 135
rect 206 76 230 110
rect 264 76 275 110
rect 206 51 275 76
rect 305 110 358 135
rect 305 76 316 110
rect 350 76 358 110
rect 305 51 358 76
rect 412 107 465 199
rect 412 73 420 107
rect 454 73 465 107
rect 412 51 465 73
rect 495 117 561 199
rect 495 83 511 117
rect 545 83 561 117
rect 495 51 561 83
rect 591 191 657 199
rect 591 157 607 191
rect 641 157 657 191
rect 591 51 657 157
rect 687 117 753 199
rect 687 83 703 117
rect 737 83 753 117
rect 687 51 753 83
rect 783 107 841 199
rect 1549 177 1602 199
rect 1549 143 1557 177
rect 1591 143 1602 177
rect 783 73 799 107
rect 833 73 841 107
rect 783 51 841 73
rect 895 110 948 135
rect 895 76 903 110
rect 937 76 948 110
rect 895 51 948 76
rect 978 110 1044 135
rect 978 76 999 110
rect 1033 76 1044 110
rect 978 51 1044 76
rect 1074 110 1140 135
rect 1074 76 1095 110
rect 1129 76 1140 110
rect 1074 51 1140 76
rect 1170 110 1236 135
rect 1170 76 1191 110
rect 1225 76 1236 110
rect 1170 51 1236 76
rect 1266 110 1332 135
rect 1266 76 1287 110
rect 1321 76 1332 110
rect 1266 51 1332 76
rect 1362 110 1425 135
rect 1362 76 1383 110
rect 1417 76 1425 110
rect 1362 51 1425 76
rect 1549 107 1602 143
rect 1549 73 1557 107
rect 1591 73 1602 107
rect 1549 51 1602 73
rect 1632 107 1685 199
rect 1632 73 1643 107
rect 1677 73 1685 107
rect 1632 51 1685 73
<< pdiff >>
rect 412 592 465 618
rect 412 558 420 592
rect 454 558 465 592
rect 412 512 465 558
rect 412 478 420 512
rect 454 478 465 512
rect 412 368 465 478
rect 495 368 561 618
rect 591 368 657 618
rect 687 581 753 618
rect 687 547 703 581
rect 737 547 753 581
rect 687 368 753 547
rect 783 507 841 618
rect 895 581 948 618
rect 895 547 903 581
rect 937 547 948 581
rect 895 534 948 547
rect 978 581 1045 618
rect 978 547 1003 581
rect 1037 547 1045 581
rect 978 534 1045 547
rect 1279 593 1332 618
rect 1279 559 1287 593
rect 1321 559 1332 593
rect 1279 534 1332 559
rect 1362 580 1415 618
rect 1362 546 1373 580
rect 1407 546 1415 580
rect 1362 534 1415 546
rect 1549 587 1602 618
rect 1549 553 1557 587
rect 1591 553 1602 587
rect 783 473 799 507
rect 833 473 841 507
rect 783 368 841 473
rect 1549 507 1602 553
rect 1549 473 1557 507
rect 1591 473 1602 507
rect 1549 427 1602 473
rect 1549 393 1557 427
rect 1591 393 1602 427
rect 1549 368 1602 393
rect 1632 592 1685 618
rect 1632 558 1643 592
rect 1677 558 1685 592
rect 1632 512 1685 558
rect 1632 478 1643 512
rect 1677 478 1685 512
rect 1632 368 1685 478
<< ndiffc >>
rect 35 76 69 110
rect 126 76 160 110
rect 230 76 264 110
rect 316 76 350 110
rect 420 73 454 107
rect 511 83 545 117
rect 607 157 641 191
rect 703 83 737 117
rect 1557 143 1591 177
rect 799 73 833 107
rect 903 76 937 110
rect 999 76 1033 110
rect 1095 76 1129 110
rect 1191 76 1225 110
rect 1287 76 1321 110
rect 1383 76 1417 110
rect 1557 73 1591 107
rect 1643 73 1677 107
<< pdiffc >>
rect 420 558 454 592
rect 420 478 454 512
rect 703 547 737 581
rect 903 547 937 581
rect 1003 547 1037 581
rect 1287 559 1321 593
rect 1373 546 1407 580
rect 1557 553 1591 587
rect 799 473 833 507
rect 1557 473 1591 507
rect 1557 393 1591 427
rect 1643 558 1677 592
rect 1643 478 1677 512
<< poly >>
rect 465 618 495 644
rect 561 618 591 644
rect 657 618 687 644
rect 753 618 783 644
rect 948 618 978 644
rect 1332 618 1362 644
rect 1602 618 1632 644
rect 68 487 122 503
rect 68 453 78 487
rect 112 453 122 487
rect 68 437 122 453
rect 80 135 110 437
rect 948 503 978 534
rect 936 487 990 503
rect 936 453 946 487
rect 980 453 990 487
rect 936 437 990 453
rect 1332 417 1362 534
rect 1032 401 1086 417
rect 465 333 495 368
rect 561 333 591 368
rect 657 333 687 368
rect 753 333 783 368
rect 1032 367 1042 401
rect 1076 367 1086 401
rect 1032 351 1086 367
rect 1128 401 1182 417
rect 1128 367 1138 401
rect 1172 367 1182 401
rect 1128 351 1182 367
rect 1224 401 1278 417
rect 1224 367 1234 401
rect 1268 367 1278 401
rect 1224 351 1278 367
rect 1320 401 1374 417
rect 1320 367 1330 401
rect 1364 367 1374 401
rect 1320 351 1374 367
rect 152 317 206 333
rect 152 283 162 317
rect 196 283 206 317
rect 152 267 206 283
rect 176 135 206 267
rect 275 317 342 333
rect 275 283 298 317
rect 332 283 342 317
rect 275 267 342 283
rect 465 317 519 333
rect 465 283 475 317
rect 509 283 519 317
rect 465 267 519 283
rect 561 317 615 333
rect 561 283 571 317
rect 605 283 615 317
rect 561 267 615 283
rect 657 317 711 333
rect 657 283 667 317
rect 701 283 711 317
rect 657 267 711 283
rect 753 317 807 333
rect 753 283 763 317
rect 797 283 807 317
rect 753 267 807 283
rect 936 317 990 333
rect 936 283 946 317
rect 980 283 990 317
rect 936 267 990 283
rect 275 135 305 267
rect 465 199 495 267
rect 561 199 591 267
rect 657 199 687 267
rect 753 214 978 267
rect 753 199 783 214
rect 948 135 978 214
rect 1044 135 1074 351
rect 1140 135 1170 351
rect 1236 135 1266 351
rect 1332 135 1362 351
rect 1602 333 1632 368
rect 1602 317 1673 333
rect 1602 283 1629 317
rect 1663 283 1673 317
rect 1602 267 1673 283
rect 1602 199 1632 267
rect 80 25 110 51
rect 176 25 206 51
rect 275 25 305 51
rect 465 25 495 51
rect 561 25 591 51
rect 657 25 687 51
rect 753 25 783 51
rect 948 25 978 51
rect 1044 25 1074 51
rect 1140 25 1170 51
rect 1236 25 1266 51
rect 1332 25 1362 51
rect 1602 25 1632 51
<< polycont >>
rect 78 453 112 487
rect 946 453 980 487
rect 1042 367 1076 401
rect 1138 367 1172 401
rect 1234 367 1268 401
rect 1330 367 1364 401
rect 162 283 196 317
rect 298 283 332 317
rect 475 283 509 317
rect 571 283 605 317
rect 667 283 701 317
rect 763 283 797 317
rect 946 283 980 317
rect 1629 283 1663 317
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1728 683
rect 78 487 112 503
rect 78 437 112 453
rect 162 267 196 283
rect 126 187 160 190
rect 35 117 69 126
rect 35 60 69 76
rect 126 110 160 153
rect 126 60 160 76
rect 230 110 264 649
rect 420 592 454 649
rect 1287 593 1321 649
rect 420 512 454 558
rect 687 547 703 581
rect 737 547 903 581
rect 937 547 953 581
rect 987 547 1003 581
rect 1037 547 1053 581
rect 1287 543 1321 559
rect 1373 580 1407 597
rect 1373 507 1407 539
rect 420 462 454 478
rect 783 473 799 507
rect 833 487 1407 507
rect 833 473 946 487
rect 980 473 1407 487
rect 1557 587 1591 603
rect 1557 507 1591 553
rect 946 437 980 453
rect 503 333 537 433
rect 1557 427 1591 473
rect 1643 592 1677 649
rect 1643 512 1677 558
rect 1643 462 1677 478
rect 1042 401 1076 417
rect 298 267 332 283
rect 475 317 537 333
rect 509 299 537 317
rect 571 367 1042 401
rect 571 333 605 367
rect 1042 351 1076 367
rect 1138 401 1172 417
rect 1138 351 1172 367
rect 1234 401 1268 417
rect 1234 351 1268 367
rect 1330 401 1364 417
rect 1364 393 1557 401
rect 1364 367 1591 393
rect 1330 351 1364 367
rect 475 267 509 283
rect 571 267 605 283
rect 667 267 701 283
rect 763 317 797 333
rect 797 283 946 317
rect 763 267 797 283
rect 946 267 980 283
rect 607 191 641 207
rect 230 60 264 76
rect 316 187 350 190
rect 316 110 350 153
rect 607 141 641 157
rect 903 160 1321 194
rect 316 60 350 76
rect 420 107 454 123
rect 420 17 454 73
rect 511 117 545 133
rect 511 67 545 83
rect 703 117 737 133
rect 703 67 737 83
rect 799 107 833 123
rect 799 17 833 73
rect 903 110 937 160
rect 903 60 937 76
rect 999 110 1033 126
rect 999 17 1033 76
rect 1095 110 1129 160
rect 1095 60 1129 76
rect 1191 110 1225 126
rect 1191 17 1225 76
rect 1287 110 1321 160
rect 1557 177 1591 367
rect 1629 317 1663 333
rect 1629 267 1663 283
rect 1287 60 1321 76
rect 1383 117 1417 126
rect 1383 60 1417 76
rect 1557 107 1591 143
rect 1557 57 1591 73
rect 1643 107 1677 123
rect 1643 17 1677 73
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1728 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
rect 1087 649 1121 683
rect 1183 649 1217 683
rect 1279 649 1313 683
rect 1375 649 1409 683
rect 1471 649 1505 683
rect 1567 649 1601 683
rect 1663 649 1697 683
rect 78 453 112 487
rect 162 317 196 333
rect 162 299 196 317
rect 126 153 160 187
rect 35 110 69 117
rect 35 83 69 110
rect 1003 547 1037 581
rect 1373 546 1407 573
rect 1373 539 1407 546
rect 503 433 537 467
rect 298 317 332 333
rect 298 299 332 317
rect 1138 367 1172 401
rect 1234 367 1268 401
rect 571 317 605 333
rect 571 299 605 317
rect 667 317 701 333
rect 667 299 701 317
rect 946 317 980 333
rect 946 299 980 317
rect 316 153 350 187
rect 607 157 641 191
rect 511 83 545 117
rect 703 83 737 117
rect 1629 283 1663 317
rect 1383 110 1417 117
rect 1383 83 1417 110
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
rect 1663 -17 1697 17
<< metal1 >>
rect 0 683 1728 715
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1728 683
rect 0 617 1728 649
rect 991 581 1049 587
rect 991 547 1003 581
rect 1037 578 1049 581
rect 1037 550 1336 578
rect 1037 547 1049 550
rect 991 541 1049 547
rect 72 487 118 499
rect 72 453 78 487
rect 112 453 118 487
rect 72 441 118 453
rect 491 467 549 473
rect 81 254 109 441
rect 491 433 503 467
rect 537 464 549 467
rect 537 436 1265 464
rect 537 433 549 436
rect 491 427 549 433
rect 1237 407 1265 436
rect 1126 401 1184 407
rect 1126 395 1138 401
rect 165 367 1138 395
rect 1172 367 1184 401
rect 165 339 193 367
rect 670 339 698 367
rect 1126 361 1184 367
rect 1222 401 1280 407
rect 1222 367 1234 401
rect 1268 367 1280 401
rect 1222 361 1280 367
rect 150 333 208 339
rect 150 299 162 333
rect 196 299 208 333
rect 150 293 208 299
rect 286 333 617 339
rect 286 299 298 333
rect 332 299 571 333
rect 605 299 617 333
rect 286 282 617 299
rect 655 333 713 339
rect 655 299 667 333
rect 701 299 713 333
rect 655 293 713 299
rect 934 333 992 339
rect 934 299 946 333
rect 980 330 992 333
rect 1308 330 1336 550
rect 1367 573 1413 585
rect 1367 539 1373 573
rect 1407 539 1413 573
rect 1367 527 1413 539
rect 980 302 1336 330
rect 980 299 992 302
rect 934 293 992 299
rect 1376 254 1404 527
rect 1623 317 1669 329
rect 1623 283 1629 317
rect 1663 283 1669 317
rect 1623 254 1669 283
rect 81 226 1669 254
rect 114 187 362 193
rect 114 153 126 187
rect 160 153 316 187
rect 350 153 362 187
rect 114 147 362 153
rect 601 191 647 226
rect 601 157 607 191
rect 641 157 647 191
rect 601 145 647 157
rect 1386 123 1414 226
rect 23 117 81 123
rect 23 83 35 117
rect 69 114 81 117
rect 499 117 557 123
rect 499 114 511 117
rect 69 86 511 114
rect 69 83 81 86
rect 23 77 81 83
rect 499 83 511 86
rect 545 114 557 117
rect 691 117 749 123
rect 691 114 703 117
rect 545 86 703 114
rect 545 83 557 86
rect 499 77 557 83
rect 691 83 703 86
rect 737 83 749 117
rect 691 77 749 83
rect 1371 117 1429 123
rect 1371 83 1383 117
rect 1417 83 1429 117
rect 1371 77 1429 83
rect 0 17 1728 49
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1728 17
rect 0 -49 1728 -17
<< labels >>
rlabel metal1 0 0 1728 49 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 617 1728 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 0 0 1728 332 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 0 580 1728 666 0 VPB
port 4 nsew power bidirectional
rlabel locali 475 267 509 333 0 T1
port 5 nsew signal input
rlabel locali 571 267 605 283 0 T0
port 6 nsew signal input
rlabel locali 667 267 701 283 0 F0
port 7 nsew signal input
rlabel locali 763 267 797 333 0 F1
port 8 nsew signal input
rlabel locali 1557 410 1591 587 0 D
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1728 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1728 332
string MASKHINTS_PSDM 0 332 1728 704
string MASKHINTS_NPC 0 246 1728 352
<< end >>
