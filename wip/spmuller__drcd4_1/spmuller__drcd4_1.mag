magic
tech sky130A
magscale 1 2
timestamp 1797407109
<< checkpaint >>
rect -1298 -1309 3602 1975
<< nwell >>
rect -38 332 2342 704
<< pwell >>
rect 0 0 2304 332
<< nmos >>
rect 85 51 115 199
rect 181 51 211 199
rect 381 51 411 199
rect 477 51 507 199
rect 573 51 603 199
rect 669 51 699 199
rect 869 51 899 199
rect 965 51 995 199
rect 1061 51 1091 199
rect 1157 51 1187 199
rect 1253 51 1283 199
rect 1349 51 1379 199
rect 1445 51 1845 135
rect 1911 51 1941 135
rect 2111 51 2141 199
<< pmos >>
rect 85 368 115 618
rect 181 368 211 618
rect 381 368 411 618
rect 477 368 507 618
rect 573 368 603 618
rect 669 368 699 618
rect 869 368 899 618
rect 965 368 995 618
rect 1061 368 1091 618
rect 1157 368 1187 618
rect 1253 368 1283 618
rect 1349 368 1379 618
rect 1445 534 1845 618
rect 1911 470 1941 618
rect 2111 368 2141 618
<< ndiff >>
rect 27 110 85 199
rect 27 76 35 110
rect 69 76 85 110
rect 27 51 85 76
rect 115 117 181 199
rect 115 83 131 117
rect 165 83 181 117
rect 115 51 181 83
rect 211 110 381 199
rect 211 76 279 110
rect 313 76 381 110
rect 211 51 381 76
rect 411 117 477 199
rect 411 83 427 117
rect 461 83 477 117
rect 411 51 477 83
rect 507 110 573 199
rect 507 76 523 110
rect 557 76 573 110
rect 507 51 573 76
rect 603 117 669 199
rect 603 83 619 117
rect 653 83 669 117
rect 603 51 669 83
rect 699 110 869 199
rect 699 76 767 110
rect 801 76 869 110
rect 699 51 869 76
rect 899 117 965 199
rect 899 83 915 117
rect 949 83 965 117
rect 899 51 965 83
rect 995 110 1061 199
rect 995 76 1011 110
rect 1045 76 1061 110
rect 995 51 1061 76
rect 1091 51 1157 199
rect 1187 51 1253 199
rect 1283 51 1349 199
rect 1379 135 1430 199
rect 1379 110 1445 135
rect 1379 76 1395 110
rect 1429 76 1445 110
rect 1379 51 1445 76
rect 1845 110 1911 135
rect 1845 76 1857 110
rect 1891 76 1911 110
rect 1845 51 1911 76
rect 1941 110 1999 135
rect 1941 76 1957 110
rect 1991 76 1999 110
rect 1941 51 1999 76
rect 2053 110 2111 199
rect 2053 76 2061 110
rect 2095 76 2111 110
rect 2053 51 2111 76
rect 2141 177 2199 199
rect 2141 143 2157 177
rect 2191 143 2199 177
rect 2141 107 2199 143
rect 2141 73 2157 107
rect 2191 73 2199 107
rect 2141 51 2199 73
<< pdiff >>
rect 27 587 85 618
rect 27 553 35 587
rect 69 553 85 587
rect 27 368 85 553
rect 115 368 181 618
rect 211 577 269 618
rect 211 543 227 577
rect 261 543 269 577
rect 211 368 269 543
rect 323 577 381 618
rect 323 543 331 577
rect 365 543 381 577
rect 323 368 381 543
rect 411 368 477 618
rect 507 587 573 618
rect 507 553 523 587
rect 557 553 573 587
rect 507 368 573 553
rect 603 368 669 618
rect 699 577 757 618
rect 699 543 715 577
rect 749 543 757 577
rect 699 368 757 543
rect 811 577 869 618
rect 811 543 819 577
rect 853 543 869 577
rect 811 368 869 543
rect 899 368 965 618
rect 995 587 1061 618
rect 995 553 1011 587
rect 1045 553 1061 587
rect 995 368 1061 553
rect 1091 368 1157 618
rect 1187 368 1253 618
rect 1283 368 1349 618
rect 1379 577 1445 618
rect 1379 543 1395 577
rect 1429 543 1445 577
rect 1379 534 1445 543
rect 1845 587 1911 618
rect 1845 553 1857 587
rect 1891 553 1911 587
rect 1845 534 1911 553
rect 1379 368 1430 534
rect 1860 470 1911 534
rect 1941 561 1999 618
rect 1941 527 1957 561
rect 1991 527 1999 561
rect 1941 470 1999 527
rect 2053 587 2111 618
rect 2053 553 2061 587
rect 2095 553 2111 587
rect 2053 368 2111 553
rect 2141 587 2199 618
rect 2141 553 2157 587
rect 2191 553 2199 587
rect 2141 507 2199 553
rect 2141 473 2157 507
rect 2191 473 2199 507
rect 2141 427 2199 473
rect 2141 393 2157 427
rect 2191 393 2199 427
rect 2141 368 2199 393
<< ndiffc >>
rect 35 76 69 110
rect 131 83 165 117
rect 279 76 313 110
rect 427 83 461 117
rect 523 76 557 110
rect 619 83 653 117
rect 767 76 801 110
rect 915 83 949 117
rect 1011 76 1045 110
rect 1395 76 1429 110
rect 1857 76 1891 110
rect 1957 76 1991 110
rect 2061 76 2095 110
rect 2157 143 2191 177
rect 2157 73 2191 107
<< pdiffc >>
rect 35 553 69 587
rect 227 543 261 577
rect 331 543 365 577
rect 523 553 557 587
rect 715 543 749 577
rect 819 543 853 577
rect 1011 553 1045 587
rect 1395 543 1429 577
rect 1857 553 1891 587
rect 1957 527 1991 561
rect 2061 553 2095 587
rect 2157 553 2191 587
rect 2157 473 2191 507
rect 2157 393 2191 427
<< poly >>
rect 85 618 115 644
rect 181 618 211 644
rect 381 618 411 644
rect 477 618 507 644
rect 573 618 603 644
rect 669 618 699 644
rect 869 618 899 644
rect 965 618 995 644
rect 1061 618 1091 644
rect 1157 618 1187 644
rect 1253 618 1283 644
rect 1349 618 1379 644
rect 1445 618 1845 644
rect 1911 618 1941 644
rect 2111 618 2141 644
rect 1445 508 1845 534
rect 85 333 115 368
rect 181 333 211 368
rect 381 333 411 368
rect 477 333 507 368
rect 573 333 603 368
rect 669 333 699 368
rect 869 333 899 368
rect 965 333 995 368
rect 1061 333 1091 368
rect 1157 333 1187 368
rect 1253 333 1283 368
rect 1349 333 1379 368
rect 1629 333 1659 508
rect 1911 333 1941 470
rect 2111 333 2141 368
rect 73 317 127 333
rect 73 283 83 317
rect 117 283 127 317
rect 73 267 127 283
rect 169 317 223 333
rect 169 283 179 317
rect 213 283 223 317
rect 169 267 223 283
rect 369 317 423 333
rect 369 283 379 317
rect 413 283 423 317
rect 369 267 423 283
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
rect 857 317 911 333
rect 857 283 867 317
rect 901 283 911 317
rect 857 267 911 283
rect 953 317 1007 333
rect 953 283 963 317
rect 997 283 1007 317
rect 953 267 1007 283
rect 1049 317 1103 333
rect 1049 283 1059 317
rect 1093 283 1103 317
rect 1049 267 1103 283
rect 1145 317 1199 333
rect 1145 283 1155 317
rect 1189 283 1199 317
rect 1145 267 1199 283
rect 1241 317 1295 333
rect 1241 283 1251 317
rect 1285 283 1295 317
rect 1241 267 1295 283
rect 1337 317 1391 333
rect 1337 283 1347 317
rect 1381 283 1391 317
rect 1337 267 1391 283
rect 1617 317 1671 333
rect 1617 283 1627 317
rect 1661 283 1671 317
rect 1617 267 1671 283
rect 1847 317 1941 333
rect 1847 283 1857 317
rect 1891 283 1941 317
rect 1847 267 1941 283
rect 2051 317 2141 333
rect 2051 283 2061 317
rect 2095 283 2141 317
rect 2051 267 2141 283
rect 85 199 115 267
rect 181 199 211 267
rect 381 199 411 267
rect 477 199 507 267
rect 573 199 603 267
rect 669 199 699 267
rect 869 199 899 267
rect 965 199 995 267
rect 1061 199 1091 267
rect 1157 199 1187 267
rect 1253 199 1283 267
rect 1349 199 1379 267
rect 1629 161 1659 267
rect 1445 135 1845 161
rect 1911 135 1941 267
rect 2111 199 2141 267
rect 85 25 115 51
rect 181 25 211 51
rect 381 25 411 51
rect 477 25 507 51
rect 573 25 603 51
rect 669 25 699 51
rect 869 25 899 51
rect 965 25 995 51
rect 1061 25 1091 51
rect 1157 25 1187 51
rect 1253 25 1283 51
rect 1349 25 1379 51
rect 1445 25 1845 51
rect 1911 25 1941 51
rect 2111 25 2141 51
<< polycont >>
rect 83 283 117 317
rect 179 283 213 317
rect 379 283 413 317
rect 475 283 509 317
rect 571 283 605 317
rect 667 283 701 317
rect 867 283 901 317
rect 963 283 997 317
rect 1059 283 1093 317
rect 1155 283 1189 317
rect 1251 283 1285 317
rect 1347 283 1381 317
rect 1627 283 1661 317
rect 1857 283 1891 317
rect 2061 283 2095 317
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
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2239 683
rect 2273 649 2304 683
rect 35 587 69 649
rect 35 537 69 553
rect 227 577 261 593
rect 227 401 261 543
rect 331 577 365 593
rect 331 469 365 543
rect 523 587 557 649
rect 523 537 557 553
rect 715 577 749 593
rect 715 527 749 543
rect 819 577 853 593
rect 819 527 853 543
rect 1011 587 1045 649
rect 1011 537 1045 553
rect 1395 577 1429 593
rect 1395 527 1429 543
rect 1857 587 1891 649
rect 2061 587 2095 649
rect 1857 537 1891 553
rect 1957 561 1991 577
rect 2061 537 2095 553
rect 2157 587 2191 603
rect 331 435 1381 469
rect 227 367 1285 401
rect 83 317 117 333
rect 83 267 117 283
rect 179 317 213 333
rect 179 267 213 283
rect 379 317 413 333
rect 379 267 413 283
rect 475 317 509 333
rect 475 267 509 283
rect 571 317 605 333
rect 571 267 605 283
rect 667 317 701 333
rect 667 267 701 283
rect 867 317 901 333
rect 867 267 901 283
rect 963 317 997 333
rect 963 267 997 283
rect 1059 317 1093 333
rect 1059 233 1093 283
rect 1155 317 1189 333
rect 1155 267 1189 283
rect 1251 317 1285 367
rect 1251 267 1285 283
rect 1347 317 1381 435
rect 1347 267 1381 283
rect 1627 317 1661 333
rect 1627 267 1661 283
rect 1857 317 1891 333
rect 1857 233 1891 283
rect 915 199 1093 233
rect 1395 199 1891 233
rect 1957 317 1991 527
rect 2157 507 2191 553
rect 2157 427 2191 473
rect 2061 317 2095 333
rect 1991 283 2061 317
rect 35 110 69 126
rect 35 17 69 76
rect 131 117 165 133
rect 131 67 165 83
rect 279 110 313 126
rect 279 17 313 76
rect 427 117 461 133
rect 427 67 461 83
rect 523 110 557 126
rect 523 17 557 76
rect 619 117 653 133
rect 619 67 653 83
rect 767 110 801 126
rect 767 17 801 76
rect 915 117 949 199
rect 915 67 949 83
rect 1011 110 1045 126
rect 1011 17 1045 76
rect 1395 117 1429 199
rect 1395 60 1429 76
rect 1857 110 1891 126
rect 1857 17 1891 76
rect 1957 110 1991 283
rect 2061 267 2095 283
rect 2157 177 2191 393
rect 1957 60 1991 76
rect 2061 110 2095 126
rect 2061 17 2095 76
rect 2157 107 2191 143
rect 2157 57 2191 73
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
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2304 17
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
rect 1759 649 1793 683
rect 1855 649 1889 683
rect 1951 649 1985 683
rect 2047 649 2081 683
rect 2143 649 2177 683
rect 2239 649 2273 683
rect 227 543 261 577
rect 331 543 365 577
rect 715 543 749 577
rect 819 543 853 577
rect 1395 543 1429 577
rect 1059 283 1093 317
rect 1155 283 1189 317
rect 1627 283 1661 317
rect 1957 283 1991 317
rect 131 83 165 117
rect 427 83 461 117
rect 619 83 653 117
rect 1395 110 1429 117
rect 1395 83 1429 110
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
rect 1759 -17 1793 17
rect 1855 -17 1889 17
rect 1951 -17 1985 17
rect 2047 -17 2081 17
rect 2143 -17 2177 17
rect 2239 -17 2273 17
<< metal1 >>
rect 0 683 2304 715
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
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2239 683
rect 2273 649 2304 683
rect 0 617 2304 649
rect 215 577 273 583
rect 215 574 227 577
rect 134 546 227 574
rect 134 123 162 546
rect 215 543 227 546
rect 261 543 273 577
rect 215 537 273 543
rect 319 577 377 583
rect 319 543 331 577
rect 365 574 377 577
rect 703 577 761 583
rect 703 574 715 577
rect 365 546 458 574
rect 365 543 377 546
rect 319 537 377 543
rect 430 123 458 546
rect 622 546 715 574
rect 622 123 650 546
rect 703 543 715 546
rect 749 543 761 577
rect 703 537 761 543
rect 807 577 865 583
rect 807 543 819 577
rect 853 574 865 577
rect 1383 577 1441 583
rect 853 546 1090 574
rect 853 543 865 546
rect 807 537 865 543
rect 1062 329 1090 546
rect 1383 543 1395 577
rect 1429 543 1441 577
rect 1383 537 1441 543
rect 1053 317 1099 329
rect 1053 283 1059 317
rect 1093 283 1099 317
rect 1053 271 1099 283
rect 1149 317 1195 329
rect 1149 283 1155 317
rect 1189 283 1195 317
rect 1149 271 1195 283
rect 119 117 177 123
rect 119 83 131 117
rect 165 83 177 117
rect 119 77 177 83
rect 415 117 473 123
rect 415 83 427 117
rect 461 83 473 117
rect 415 77 473 83
rect 607 117 665 123
rect 607 83 619 117
rect 653 114 665 117
rect 1158 114 1186 271
rect 1398 123 1426 537
rect 1621 317 1667 329
rect 1621 283 1627 317
rect 1661 314 1667 317
rect 1951 317 1997 329
rect 1951 314 1957 317
rect 1661 286 1957 314
rect 1661 283 1667 286
rect 1621 271 1667 283
rect 1951 283 1957 286
rect 1991 283 1997 317
rect 1951 271 1997 283
rect 653 86 1186 114
rect 1383 117 1441 123
rect 653 83 665 86
rect 607 77 665 83
rect 1383 83 1395 117
rect 1429 83 1441 117
rect 1383 77 1441 83
rect 0 17 2304 49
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
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2304 17
rect 0 -49 2304 -17
<< labels >>
rlabel metal1 0 0 2304 49 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 617 2304 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 0 0 2304 332 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 0 580 2304 666 0 VPB
port 4 nsew power bidirectional
rlabel locali 83 267 117 333 0 T0
port 5 nsew signal input
rlabel locali 179 267 213 333 0 F0
port 6 nsew signal input
rlabel locali 379 267 413 333 0 F1
port 7 nsew signal input
rlabel locali 475 267 509 333 0 T1
port 8 nsew signal input
rlabel locali 571 267 605 333 0 T2
port 9 nsew signal input
rlabel locali 667 267 701 333 0 F2
port 10 nsew signal input
rlabel locali 867 267 901 333 0 F3
port 11 nsew signal input
rlabel locali 963 267 997 333 0 T3
port 12 nsew signal input
rlabel locali 2157 410 2191 587 0 D
port 13 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2304 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2304 332
string MASKHINTS_PSDM 0 332 2304 704
string MASKHINTS_NPC 0 246 2304 352
<< end >>
