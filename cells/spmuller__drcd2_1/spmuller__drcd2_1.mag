magic
tech sky130A
magscale 1 2
timestamp 1797400623
<< checkpaint >>
rect -1298 -1309 3314 1975
<< nwell >>
rect -38 332 2054 704
<< pwell >>
rect 0 0 2016 332
<< nmos >>
rect 80 51 110 135
rect 176 51 206 135
rect 275 51 305 135
rect 465 51 495 199
rect 561 51 591 199
rect 657 51 687 199
rect 753 51 783 199
rect 858 51 1658 135
rect 1700 51 1730 135
rect 1890 51 1920 199
<< pmos >>
rect 465 368 495 618
rect 561 368 591 618
rect 657 368 687 618
rect 753 368 783 618
rect 1173 534 1203 618
rect 1700 534 1730 618
rect 1890 368 1920 618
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
rect 783 135 841 199
rect 1837 177 1890 199
rect 1837 143 1845 177
rect 1879 143 1890 177
rect 783 107 858 135
rect 783 73 799 107
rect 833 73 858 107
rect 783 51 858 73
rect 1658 51 1700 135
rect 1730 110 1783 135
rect 1730 76 1741 110
rect 1775 76 1783 110
rect 1730 51 1783 76
rect 1837 107 1890 143
rect 1837 73 1845 107
rect 1879 73 1890 107
rect 1837 51 1890 73
rect 1920 107 1973 199
rect 1920 73 1931 107
rect 1965 73 1973 107
rect 1920 51 1973 73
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
rect 783 457 841 618
rect 1120 581 1173 618
rect 1120 547 1128 581
rect 1162 547 1173 581
rect 1120 534 1173 547
rect 1203 577 1260 618
rect 1203 543 1214 577
rect 1248 543 1260 577
rect 1203 534 1260 543
rect 1647 581 1700 618
rect 1647 547 1655 581
rect 1689 547 1700 581
rect 1647 534 1700 547
rect 1730 593 1783 618
rect 1730 559 1741 593
rect 1775 559 1783 593
rect 1730 534 1783 559
rect 1837 587 1890 618
rect 1837 553 1845 587
rect 1879 553 1890 587
rect 1837 507 1890 553
rect 1837 473 1845 507
rect 1879 473 1890 507
rect 783 423 799 457
rect 833 423 841 457
rect 783 368 841 423
rect 1837 427 1890 473
rect 1837 393 1845 427
rect 1879 393 1890 427
rect 1837 368 1890 393
rect 1920 592 1973 618
rect 1920 558 1931 592
rect 1965 558 1973 592
rect 1920 512 1973 558
rect 1920 478 1931 512
rect 1965 478 1973 512
rect 1920 368 1973 478
<< ndiffc >>
rect 35 76 69 110
rect 126 76 160 110
rect 230 76 264 110
rect 316 76 350 110
rect 420 73 454 107
rect 511 83 545 117
rect 607 157 641 191
rect 703 83 737 117
rect 1845 143 1879 177
rect 799 73 833 107
rect 1741 76 1775 110
rect 1845 73 1879 107
rect 1931 73 1965 107
<< pdiffc >>
rect 420 558 454 592
rect 420 478 454 512
rect 703 547 737 581
rect 1128 547 1162 581
rect 1214 543 1248 577
rect 1655 547 1689 581
rect 1741 559 1775 593
rect 1845 553 1879 587
rect 1845 473 1879 507
rect 799 423 833 457
rect 1845 393 1879 427
rect 1931 558 1965 592
rect 1931 478 1965 512
<< poly >>
rect 465 618 495 644
rect 561 618 591 644
rect 657 618 687 644
rect 753 618 783 644
rect 1173 618 1203 644
rect 1700 618 1730 644
rect 1890 618 1920 644
rect 68 487 122 503
rect 68 453 78 487
rect 112 453 122 487
rect 68 437 122 453
rect 80 135 110 437
rect 1173 473 1203 534
rect 1700 473 1730 534
rect 1161 457 1215 473
rect 1161 423 1171 457
rect 1205 423 1215 457
rect 1161 407 1215 423
rect 1688 457 1742 473
rect 1688 423 1698 457
rect 1732 423 1742 457
rect 1688 407 1742 423
rect 465 333 495 368
rect 561 333 591 368
rect 657 333 687 368
rect 753 333 783 368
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
rect 1408 317 1462 333
rect 1408 283 1418 317
rect 1452 283 1462 317
rect 1408 267 1462 283
rect 275 135 305 267
rect 465 199 495 267
rect 561 199 591 267
rect 657 199 687 267
rect 753 199 783 267
rect 1420 161 1450 267
rect 858 135 1658 161
rect 1700 135 1730 407
rect 1890 333 1920 368
rect 1890 317 1961 333
rect 1890 283 1917 317
rect 1951 283 1961 317
rect 1890 267 1961 283
rect 1890 199 1920 267
rect 80 25 110 51
rect 176 25 206 51
rect 275 25 305 51
rect 465 25 495 51
rect 561 25 591 51
rect 657 25 687 51
rect 753 25 783 51
rect 858 25 1658 51
rect 1700 25 1730 51
rect 1890 25 1920 51
<< polycont >>
rect 78 453 112 487
rect 1171 423 1205 457
rect 1698 423 1732 457
rect 162 283 196 317
rect 298 283 332 317
rect 475 283 509 317
rect 571 283 605 317
rect 667 283 701 317
rect 763 283 797 317
rect 1418 283 1452 317
rect 1917 283 1951 317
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
rect 1985 649 2016 683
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
rect 420 512 454 558
rect 687 547 703 581
rect 737 547 1128 581
rect 1162 547 1178 581
rect 1214 577 1248 593
rect 1214 527 1248 543
rect 420 462 454 478
rect 1171 457 1205 473
rect 783 423 799 457
rect 833 423 873 457
rect 907 423 1171 457
rect 1171 407 1205 423
rect 298 267 332 283
rect 475 317 509 333
rect 475 267 509 283
rect 571 267 605 283
rect 667 267 701 283
rect 763 267 797 283
rect 1418 317 1452 649
rect 1655 581 1689 597
rect 1655 531 1689 547
rect 1741 593 1775 649
rect 1741 543 1775 559
rect 1845 587 1879 603
rect 1845 507 1879 553
rect 1698 457 1732 473
rect 1845 457 1879 473
rect 1931 592 1965 649
rect 1931 512 1965 558
rect 1931 462 1965 478
rect 1732 427 1879 457
rect 1732 423 1845 427
rect 1698 407 1732 423
rect 1418 267 1452 283
rect 607 191 641 207
rect 230 60 264 76
rect 316 187 350 190
rect 316 110 350 153
rect 607 141 641 157
rect 1845 177 1879 393
rect 1917 317 1951 333
rect 1917 267 1951 283
rect 316 60 350 76
rect 420 107 454 123
rect 420 17 454 73
rect 511 117 545 133
rect 511 67 545 83
rect 703 117 737 133
rect 703 67 737 83
rect 799 107 833 123
rect 799 17 833 73
rect 1741 117 1775 126
rect 1741 60 1775 76
rect 1845 107 1879 143
rect 1845 57 1879 73
rect 1931 107 1965 123
rect 1931 17 1965 73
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
rect 1985 -17 2016 17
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
rect 78 453 112 487
rect 162 317 196 333
rect 162 299 196 317
rect 126 153 160 187
rect 35 110 69 117
rect 35 83 69 110
rect 1214 543 1248 577
rect 873 423 907 457
rect 298 317 332 333
rect 298 299 332 317
rect 571 317 605 333
rect 571 299 605 317
rect 667 317 701 333
rect 667 299 701 317
rect 763 317 797 333
rect 763 299 797 317
rect 1655 547 1689 581
rect 316 153 350 187
rect 607 157 641 191
rect 1917 283 1951 317
rect 511 83 545 117
rect 703 83 737 117
rect 1741 110 1775 117
rect 1741 83 1775 110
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
<< metal1 >>
rect 0 683 2016 715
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
rect 1985 649 2016 683
rect 0 617 2016 649
rect 1202 577 1260 583
rect 1202 543 1214 577
rect 1248 543 1260 577
rect 1202 520 1260 543
rect 1643 581 1701 587
rect 1643 547 1655 581
rect 1689 547 1701 581
rect 1643 541 1701 547
rect 72 487 118 499
rect 72 453 78 487
rect 112 453 118 487
rect 72 441 118 453
rect 766 492 1260 520
rect 81 264 109 441
rect 165 367 698 395
rect 165 339 193 367
rect 670 339 698 367
rect 766 339 794 492
rect 861 457 919 463
rect 861 423 873 457
rect 907 423 919 457
rect 861 417 919 423
rect 150 333 208 339
rect 150 299 162 333
rect 196 299 208 333
rect 150 293 208 299
rect 286 333 617 339
rect 286 299 298 333
rect 332 299 571 333
rect 605 299 617 333
rect 286 293 617 299
rect 655 333 713 339
rect 655 299 667 333
rect 701 299 713 333
rect 655 293 713 299
rect 751 333 809 339
rect 751 299 763 333
rect 797 299 809 333
rect 751 293 809 299
rect 876 264 904 417
rect 1658 264 1686 541
rect 1911 317 1957 329
rect 1911 283 1917 317
rect 1951 283 1957 317
rect 1911 264 1957 283
rect 81 236 1957 264
rect 610 203 638 236
rect 114 187 362 193
rect 114 153 126 187
rect 160 153 316 187
rect 350 153 362 187
rect 114 147 362 153
rect 601 191 647 203
rect 601 157 607 191
rect 641 157 647 191
rect 601 145 647 157
rect 1744 123 1772 236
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
rect 1729 117 1787 123
rect 1729 83 1741 117
rect 1775 83 1787 117
rect 1729 77 1787 83
rect 0 17 2016 49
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
rect 1985 -17 2016 17
rect 0 -49 2016 -17
<< labels >>
rlabel metal1 0 0 2016 49 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 617 2016 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 0 0 2016 332 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 0 580 2016 666 0 VPB
port 4 nsew power bidirectional
rlabel locali 475 267 509 333 0 T1
port 5 nsew signal input
rlabel locali 571 267 605 283 0 T0
port 6 nsew signal input
rlabel locali 667 267 701 283 0 F0
port 7 nsew signal input
rlabel locali 763 267 797 283 0 F1
port 8 nsew signal input
rlabel locali 1845 410 1879 587 0 D
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2016 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2016 332
string MASKHINTS_PSDM 0 332 2016 704
string MASKHINTS_NPC 0 246 2016 346
<< end >>
