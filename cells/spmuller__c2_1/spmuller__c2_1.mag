magic
tech sky130A
magscale 1 2
timestamp 1797492489
<< checkpaint >>
rect -1298 -1309 2450 1975
<< nwell >>
rect -38 332 1094 704
<< pwell >>
rect 0 0 1056 332
<< nmos >>
rect 80 50 110 198
rect 176 50 206 134
rect 271 50 301 198
rect 366 50 396 134
rect 438 50 468 134
rect 534 50 564 198
rect 630 50 660 218
rect 834 50 864 134
rect 930 50 960 198
<< pmos >>
rect 80 392 110 616
rect 176 532 206 616
rect 271 392 301 616
rect 366 532 396 616
rect 438 532 468 616
rect 534 392 564 616
rect 630 532 660 616
rect 834 448 864 616
rect 930 532 960 616
<< ndiff >>
rect 27 185 80 198
rect 27 151 35 185
rect 69 151 80 185
rect 27 117 80 151
rect 27 83 35 117
rect 69 83 80 117
rect 27 50 80 83
rect 110 134 160 198
rect 221 134 271 198
rect 110 101 176 134
rect 110 67 126 101
rect 160 67 176 101
rect 110 50 176 67
rect 206 117 271 134
rect 206 83 221 117
rect 255 83 271 117
rect 206 50 271 83
rect 301 134 351 198
rect 580 198 630 218
rect 484 134 534 198
rect 301 101 366 134
rect 301 67 316 101
rect 350 67 366 101
rect 301 50 366 67
rect 396 50 438 134
rect 468 117 534 134
rect 468 83 484 117
rect 518 83 534 117
rect 468 50 534 83
rect 564 185 630 198
rect 564 151 580 185
rect 614 151 630 185
rect 564 117 630 151
rect 564 83 580 117
rect 614 83 630 117
rect 564 50 630 83
rect 660 117 713 218
rect 880 134 930 198
rect 660 83 671 117
rect 705 83 713 117
rect 660 50 713 83
rect 781 117 834 134
rect 781 83 789 117
rect 823 83 834 117
rect 781 50 834 83
rect 864 101 930 134
rect 864 67 880 101
rect 914 67 930 101
rect 864 50 930 67
rect 960 185 1013 198
rect 960 151 971 185
rect 1005 151 1013 185
rect 960 117 1013 151
rect 960 83 971 117
rect 1005 83 1013 117
rect 960 50 1013 83
<< pdiff >>
rect 27 583 80 616
rect 27 549 35 583
rect 69 549 80 583
rect 27 515 80 549
rect 27 481 35 515
rect 69 481 80 515
rect 27 392 80 481
rect 110 583 176 616
rect 110 549 126 583
rect 160 549 176 583
rect 110 532 176 549
rect 206 583 271 616
rect 206 549 221 583
rect 255 549 271 583
rect 206 532 271 549
rect 110 392 160 532
rect 221 392 271 532
rect 301 583 366 616
rect 301 549 316 583
rect 350 549 366 583
rect 301 532 366 549
rect 396 532 438 616
rect 468 583 534 616
rect 468 549 484 583
rect 518 549 534 583
rect 468 532 534 549
rect 301 392 351 532
rect 484 392 534 532
rect 564 583 630 616
rect 564 549 580 583
rect 614 549 630 583
rect 564 532 630 549
rect 660 583 713 616
rect 660 549 671 583
rect 705 549 713 583
rect 660 532 713 549
rect 781 583 834 616
rect 781 549 789 583
rect 823 549 834 583
rect 564 392 614 532
rect 781 448 834 549
rect 864 583 930 616
rect 864 549 880 583
rect 914 549 930 583
rect 864 532 930 549
rect 960 583 1013 616
rect 960 549 971 583
rect 1005 549 1013 583
rect 960 532 1013 549
rect 864 448 914 532
<< ndiffc >>
rect 35 151 69 185
rect 35 83 69 117
rect 126 67 160 101
rect 221 83 255 117
rect 316 67 350 101
rect 484 83 518 117
rect 580 151 614 185
rect 580 83 614 117
rect 671 83 705 117
rect 789 83 823 117
rect 880 67 914 101
rect 971 151 1005 185
rect 971 83 1005 117
<< pdiffc >>
rect 35 549 69 583
rect 35 481 69 515
rect 126 549 160 583
rect 221 549 255 583
rect 316 549 350 583
rect 484 549 518 583
rect 580 549 614 583
rect 671 549 705 583
rect 789 549 823 583
rect 880 549 914 583
rect 971 549 1005 583
<< poly >>
rect 80 616 110 642
rect 176 616 206 642
rect 271 616 301 642
rect 366 616 396 642
rect 438 616 468 642
rect 534 616 564 642
rect 630 616 660 642
rect 834 616 864 642
rect 930 616 960 642
rect 80 353 110 392
rect 176 353 206 532
rect 271 353 301 392
rect 366 353 396 532
rect 68 337 122 353
rect 68 303 78 337
rect 112 303 122 337
rect 68 287 122 303
rect 164 337 218 353
rect 164 303 174 337
rect 208 303 218 337
rect 164 287 218 303
rect 271 337 396 353
rect 271 303 316 337
rect 350 303 396 337
rect 271 287 396 303
rect 80 198 110 287
rect 176 134 206 287
rect 271 198 301 287
rect 366 134 396 287
rect 438 353 468 532
rect 534 353 564 392
rect 630 353 660 532
rect 834 353 864 448
rect 930 353 960 532
rect 438 337 492 353
rect 438 303 448 337
rect 482 303 492 337
rect 438 287 492 303
rect 534 337 588 353
rect 534 303 544 337
rect 578 303 588 337
rect 534 287 588 303
rect 630 337 684 353
rect 630 303 640 337
rect 674 303 684 337
rect 630 287 684 303
rect 834 337 888 353
rect 834 303 844 337
rect 878 303 888 337
rect 834 287 888 303
rect 930 337 984 353
rect 930 303 940 337
rect 974 303 984 337
rect 930 287 984 303
rect 438 134 468 287
rect 534 198 564 287
rect 630 218 660 287
rect 834 134 864 287
rect 930 198 960 287
rect 80 24 110 50
rect 176 24 206 50
rect 271 24 301 50
rect 366 24 396 50
rect 438 24 468 50
rect 534 24 564 50
rect 630 24 660 50
rect 834 24 864 50
rect 930 24 960 50
<< polycont >>
rect 78 303 112 337
rect 174 303 208 337
rect 316 303 350 337
rect 448 303 482 337
rect 544 303 578 337
rect 640 303 674 337
rect 844 303 878 337
rect 940 303 974 337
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
rect 1025 649 1056 683
rect 35 583 69 599
rect 35 515 69 549
rect 126 583 160 649
rect 126 533 160 549
rect 221 583 255 599
rect 35 455 69 473
rect 221 489 255 549
rect 316 583 350 649
rect 580 583 614 599
rect 789 583 823 599
rect 477 549 484 583
rect 518 549 534 583
rect 655 549 671 583
rect 705 549 721 583
rect 316 533 350 549
rect 580 489 614 549
rect 789 506 823 549
rect 880 583 914 649
rect 880 533 914 549
rect 971 583 1005 599
rect 221 455 614 489
rect 708 472 823 506
rect 78 387 443 421
rect 477 387 674 421
rect 78 337 112 387
rect 78 287 112 303
rect 174 337 208 353
rect 448 337 482 353
rect 640 337 674 387
rect 300 303 316 337
rect 350 303 366 337
rect 528 303 544 337
rect 578 303 594 337
rect 174 253 208 303
rect 448 253 482 303
rect 640 287 674 303
rect 69 219 482 253
rect 35 185 69 219
rect 35 117 69 151
rect 221 151 580 185
rect 614 151 630 185
rect 221 117 255 151
rect 580 117 614 151
rect 708 117 742 472
rect 971 421 1005 549
rect 35 67 69 83
rect 126 101 160 117
rect 221 67 255 83
rect 316 101 350 117
rect 477 83 484 117
rect 518 83 534 117
rect 655 83 671 117
rect 705 83 742 117
rect 776 133 810 383
rect 844 387 1005 421
rect 844 337 878 387
rect 924 303 940 337
rect 974 303 990 337
rect 844 253 878 303
rect 844 219 1005 253
rect 971 185 1005 219
rect 776 117 823 133
rect 971 117 1005 151
rect 776 83 789 117
rect 580 67 614 83
rect 789 67 823 83
rect 880 101 914 117
rect 971 67 1005 83
rect 126 17 160 67
rect 316 17 350 67
rect 880 17 914 67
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
rect 1025 -17 1056 17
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
rect 35 481 69 507
rect 35 473 69 481
rect 443 549 477 583
rect 671 549 705 583
rect 443 387 477 421
rect 544 303 578 337
rect 35 219 69 253
rect 443 83 477 117
rect 776 383 810 417
rect 940 303 974 337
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
<< metal1 >>
rect 0 683 1056 715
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
rect 1025 649 1056 683
rect 0 617 1056 649
rect 431 583 489 589
rect 431 549 443 583
rect 477 549 489 583
rect 431 543 489 549
rect 659 583 816 589
rect 659 549 671 583
rect 705 549 816 583
rect 659 543 816 549
rect 29 507 75 519
rect 29 473 35 507
rect 69 473 75 507
rect 29 253 75 473
rect 446 433 474 543
rect 437 421 483 433
rect 437 387 443 421
rect 477 387 483 421
rect 437 375 483 387
rect 770 417 816 543
rect 770 383 776 417
rect 810 383 816 417
rect 29 219 35 253
rect 69 219 75 253
rect 29 207 75 219
rect 446 123 474 375
rect 770 371 816 383
rect 532 337 590 343
rect 532 303 544 337
rect 578 334 590 337
rect 928 337 986 343
rect 928 334 940 337
rect 578 306 940 334
rect 578 303 590 306
rect 532 297 590 303
rect 928 303 940 306
rect 974 303 986 337
rect 928 297 986 303
rect 431 117 489 123
rect 431 83 443 117
rect 477 83 489 117
rect 431 77 489 83
rect 0 17 1056 49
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
rect 1025 -17 1056 17
rect 0 -49 1056 -17
<< labels >>
rlabel metal1 0 0 1056 49 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 617 1056 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 0 0 1056 332 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 0 580 1056 666 0 VPB
port 4 nsew power bidirectional
rlabel locali 528 303 544 337 0 A
port 5 nsew signal input
rlabel locali 300 303 366 337 0 B
port 6 nsew signal input
rlabel locali 35 455 69 473 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1056 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1056 332
string MASKHINTS_PSDM 0 332 1056 704
<< end >>
