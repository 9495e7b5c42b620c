magic
tech sky130A
magscale 1 2
timestamp 1797423126
<< checkpaint >>
rect -1298 -1309 3698 1975
<< nwell >>
rect -38 332 2438 704
<< pwell >>
rect 0 0 2400 332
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
rect 1445 51 1475 135
rect 1541 51 1571 135
rect 1637 51 1667 135
rect 1733 51 1763 135
rect 1829 51 1859 135
rect 2029 51 2059 135
rect 2229 51 2259 199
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
rect 1445 534 1475 618
rect 2029 470 2059 618
rect 2229 368 2259 618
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
rect 1475 110 1541 135
rect 1475 76 1491 110
rect 1525 76 1541 110
rect 1475 51 1541 76
rect 1571 110 1637 135
rect 1571 76 1587 110
rect 1621 76 1637 110
rect 1571 51 1637 76
rect 1667 110 1733 135
rect 1667 76 1683 110
rect 1717 76 1733 110
rect 1667 51 1733 76
rect 1763 110 1829 135
rect 1763 76 1779 110
rect 1813 76 1829 110
rect 1763 51 1829 76
rect 1859 110 1917 135
rect 1859 76 1875 110
rect 1909 76 1917 110
rect 1859 51 1917 76
rect 1971 110 2029 135
rect 1971 76 1979 110
rect 2013 76 2029 110
rect 1971 51 2029 76
rect 2059 110 2117 135
rect 2059 76 2075 110
rect 2109 76 2117 110
rect 2059 51 2117 76
rect 2171 110 2229 199
rect 2171 76 2179 110
rect 2213 76 2229 110
rect 2171 51 2229 76
rect 2259 177 2317 199
rect 2259 143 2275 177
rect 2309 143 2317 177
rect 2259 107 2317 143
rect 2259 73 2275 107
rect 2309 73 2317 107
rect 2259 51 2317 73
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
rect 1475 593 1533 618
rect 1475 559 1491 593
rect 1525 559 1533 593
rect 1475 534 1533 559
rect 1971 587 2029 618
rect 1971 553 1979 587
rect 2013 553 2029 587
rect 1379 368 1430 534
rect 1971 470 2029 553
rect 2059 561 2117 618
rect 2059 527 2075 561
rect 2109 527 2117 561
rect 2059 470 2117 527
rect 2171 587 2229 618
rect 2171 553 2179 587
rect 2213 553 2229 587
rect 2171 368 2229 553
rect 2259 587 2317 618
rect 2259 553 2275 587
rect 2309 553 2317 587
rect 2259 507 2317 553
rect 2259 473 2275 507
rect 2309 473 2317 507
rect 2259 427 2317 473
rect 2259 393 2275 427
rect 2309 393 2317 427
rect 2259 368 2317 393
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
rect 1491 76 1525 110
rect 1587 76 1621 110
rect 1683 76 1717 110
rect 1779 76 1813 110
rect 1875 76 1909 110
rect 1979 76 2013 110
rect 2075 76 2109 110
rect 2179 76 2213 110
rect 2275 143 2309 177
rect 2275 73 2309 107
<< pdiffc >>
rect 35 553 69 587
rect 227 543 261 577
rect 331 543 365 577
rect 523 553 557 587
rect 715 543 749 577
rect 819 543 853 577
rect 1011 553 1045 587
rect 1395 543 1429 577
rect 1491 559 1525 593
rect 1979 553 2013 587
rect 2075 527 2109 561
rect 2179 553 2213 587
rect 2275 553 2309 587
rect 2275 473 2309 507
rect 2275 393 2309 427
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
rect 1445 618 1475 644
rect 2029 618 2059 644
rect 2229 618 2259 644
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
rect 1445 333 1475 534
rect 2029 333 2059 470
rect 2229 333 2259 368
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
rect 1433 317 1487 333
rect 1433 283 1443 317
rect 1477 283 1487 317
rect 1433 267 1487 283
rect 1529 317 1583 333
rect 1529 283 1539 317
rect 1573 283 1583 317
rect 1529 267 1583 283
rect 1625 317 1679 333
rect 1625 283 1635 317
rect 1669 283 1679 317
rect 1625 267 1679 283
rect 1721 317 1775 333
rect 1721 283 1731 317
rect 1765 283 1775 317
rect 1721 267 1775 283
rect 1817 317 1871 333
rect 1817 283 1827 317
rect 1861 283 1871 317
rect 1817 267 1871 283
rect 1969 317 2059 333
rect 1969 283 1979 317
rect 2013 283 2059 317
rect 1969 267 2059 283
rect 2169 317 2259 333
rect 2169 283 2179 317
rect 2213 283 2259 317
rect 2169 267 2259 283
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
rect 1445 135 1475 267
rect 1541 135 1571 267
rect 1637 135 1667 267
rect 1733 135 1763 267
rect 1829 135 1859 267
rect 2029 135 2059 267
rect 2229 199 2259 267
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
rect 1445 25 1475 51
rect 1541 25 1571 51
rect 1637 25 1667 51
rect 1733 25 1763 51
rect 1829 25 1859 51
rect 2029 25 2059 51
rect 2229 25 2259 51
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
rect 1443 283 1477 317
rect 1539 283 1573 317
rect 1635 283 1669 317
rect 1731 283 1765 317
rect 1827 283 1861 317
rect 1979 283 2013 317
rect 2179 283 2213 317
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
rect 2273 649 2335 683
rect 2369 649 2400 683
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
rect 1491 593 1525 649
rect 1011 537 1045 553
rect 1395 577 1429 593
rect 1491 543 1525 559
rect 1979 587 2013 649
rect 2179 587 2213 649
rect 1395 527 1429 543
rect 1979 537 2013 553
rect 2075 561 2109 577
rect 2179 537 2213 553
rect 2275 587 2309 603
rect 337 435 1381 469
rect 227 367 1285 401
rect 83 317 117 333
rect 83 267 117 283
rect 179 317 213 333
rect 179 267 213 283
rect 279 197 313 367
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
rect 2075 401 2109 527
rect 1347 267 1381 283
rect 1443 367 2109 401
rect 1443 317 1477 367
rect 1443 267 1477 283
rect 1539 317 1573 333
rect 1539 267 1573 283
rect 1635 317 1669 333
rect 1635 267 1669 283
rect 1731 317 1765 333
rect 1731 267 1765 283
rect 1827 317 1861 333
rect 1827 267 1861 283
rect 1979 317 2013 333
rect 1979 267 2013 283
rect 2075 317 2109 367
rect 2275 507 2309 553
rect 2275 427 2309 473
rect 2179 317 2213 333
rect 2075 283 2179 317
rect 131 163 313 197
rect 915 199 1093 233
rect 35 110 69 126
rect 35 17 69 76
rect 131 117 165 163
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
rect 1491 160 1909 194
rect 915 67 949 83
rect 1011 110 1045 126
rect 1491 110 1525 160
rect 1379 76 1395 110
rect 1429 76 1445 110
rect 1011 17 1045 76
rect 1491 60 1525 76
rect 1587 110 1621 126
rect 1587 17 1621 76
rect 1683 110 1717 160
rect 1683 60 1717 76
rect 1779 110 1813 126
rect 1779 17 1813 76
rect 1875 110 1909 160
rect 1875 60 1909 76
rect 1979 110 2013 126
rect 1979 17 2013 76
rect 2075 110 2109 283
rect 2179 267 2213 283
rect 2275 177 2309 393
rect 2075 60 2109 76
rect 2179 110 2213 126
rect 2179 17 2213 76
rect 2275 107 2309 143
rect 2275 57 2309 73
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
rect 2273 -17 2335 17
rect 2369 -17 2400 17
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
rect 2335 649 2369 683
rect 715 543 749 577
rect 819 543 853 577
rect 1395 543 1429 577
rect 303 435 337 469
rect 1059 283 1093 317
rect 1155 283 1189 317
rect 1251 283 1285 317
rect 1347 283 1381 317
rect 1539 283 1573 317
rect 1635 283 1669 317
rect 1731 283 1765 317
rect 1827 283 1861 317
rect 1979 283 2013 317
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
rect 2335 -17 2369 17
<< metal1 >>
rect 0 683 2400 715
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
rect 2273 649 2335 683
rect 2369 649 2400 683
rect 0 617 2400 649
rect 703 577 761 583
rect 703 543 715 577
rect 749 574 761 577
rect 807 577 865 583
rect 749 543 774 574
rect 703 537 774 543
rect 807 543 819 577
rect 853 574 865 577
rect 1383 577 1441 583
rect 853 546 1090 574
rect 853 543 865 546
rect 807 537 865 543
rect 297 469 343 481
rect 297 435 303 469
rect 337 435 343 469
rect 297 423 343 435
rect 306 114 334 423
rect 415 117 473 123
rect 415 114 427 117
rect 306 86 427 114
rect 415 83 427 86
rect 461 83 473 117
rect 415 77 473 83
rect 607 117 665 123
rect 607 83 619 117
rect 653 114 665 117
rect 746 114 774 537
rect 1062 504 1090 546
rect 1383 543 1395 577
rect 1429 574 1441 577
rect 1429 546 2010 574
rect 1429 543 1441 546
rect 1383 537 1441 543
rect 1062 476 1858 504
rect 1062 329 1090 476
rect 1350 406 1762 434
rect 1350 329 1378 406
rect 1734 329 1762 406
rect 1830 329 1858 476
rect 1982 329 2010 546
rect 1053 317 1099 329
rect 1053 283 1059 317
rect 1093 283 1099 317
rect 1053 271 1099 283
rect 1149 317 1195 329
rect 1149 283 1155 317
rect 1189 283 1195 317
rect 1149 271 1195 283
rect 1245 317 1291 329
rect 1245 283 1251 317
rect 1285 283 1291 317
rect 1245 271 1291 283
rect 1341 317 1387 329
rect 1341 283 1347 317
rect 1381 283 1387 317
rect 1341 271 1387 283
rect 1533 317 1579 329
rect 1533 283 1539 317
rect 1573 283 1579 317
rect 1533 271 1579 283
rect 1629 317 1675 329
rect 1629 283 1635 317
rect 1669 283 1675 317
rect 1629 271 1675 283
rect 1725 317 1771 329
rect 1725 283 1731 317
rect 1765 283 1771 317
rect 1725 271 1771 283
rect 1821 317 1867 329
rect 1821 283 1827 317
rect 1861 283 1867 317
rect 1821 271 1867 283
rect 1973 317 2019 329
rect 1973 283 1979 317
rect 2013 283 2019 317
rect 1973 271 2019 283
rect 1158 179 1186 271
rect 1254 235 1282 271
rect 1542 235 1570 271
rect 1254 207 1570 235
rect 1638 179 1666 271
rect 1158 151 1666 179
rect 1158 114 1186 151
rect 653 86 1186 114
rect 1383 117 1441 123
rect 653 83 665 86
rect 607 77 665 83
rect 1383 83 1395 117
rect 1429 114 1441 117
rect 1982 114 2010 271
rect 1429 86 2010 114
rect 1429 83 1441 86
rect 1383 77 1441 83
rect 0 17 2400 49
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
rect 2273 -17 2335 17
rect 2369 -17 2400 17
rect 0 -49 2400 -17
<< labels >>
rlabel metal1 0 0 2400 49 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 617 2400 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 0 0 2400 332 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 0 580 2400 666 0 VPB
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
rlabel locali 2275 410 2309 587 0 D
port 13 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2400 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2400 332
string MASKHINTS_PSDM 0 332 2400 704
string MASKHINTS_NPC 0 246 2400 352
<< end >>
