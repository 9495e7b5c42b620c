magic
tech sky130A
magscale 1 2
timestamp 1797397711
<< checkpaint >>
rect -1298 -1309 2258 1975
<< nwell >>
rect -38 332 998 704
<< pwell >>
rect 0 0 960 332
<< nmos >>
rect 80 50 110 218
rect 175 70 205 218
rect 261 70 291 218
rect 360 70 680 154
rect 748 50 778 218
rect 846 50 876 134
<< pmos >>
rect 80 368 110 616
rect 175 368 205 592
rect 261 368 291 592
rect 360 440 680 524
rect 748 368 778 616
rect 846 440 876 524
<< ndiff >>
rect 27 185 80 218
rect 27 151 35 185
rect 69 151 80 185
rect 27 117 80 151
rect 27 83 35 117
rect 69 83 80 117
rect 27 50 80 83
rect 110 185 175 218
rect 110 151 126 185
rect 160 151 175 185
rect 110 117 175 151
rect 110 83 126 117
rect 160 83 175 117
rect 110 70 175 83
rect 205 185 261 218
rect 205 151 216 185
rect 250 151 261 185
rect 205 117 261 151
rect 205 83 216 117
rect 250 83 261 117
rect 205 70 261 83
rect 291 154 345 218
rect 695 195 748 218
rect 695 161 703 195
rect 737 161 748 195
rect 695 154 748 161
rect 291 117 360 154
rect 291 83 303 117
rect 337 83 360 117
rect 291 70 360 83
rect 680 127 748 154
rect 680 93 703 127
rect 737 93 748 127
rect 680 70 748 93
rect 110 50 160 70
rect 695 50 748 70
rect 778 134 831 218
rect 778 117 846 134
rect 778 83 789 117
rect 823 83 846 117
rect 778 50 846 83
rect 876 109 929 134
rect 876 75 887 109
rect 921 75 929 109
rect 876 50 929 75
<< pdiff >>
rect 27 567 80 616
rect 27 533 35 567
rect 69 533 80 567
rect 27 499 80 533
rect 27 465 35 499
rect 69 465 80 499
rect 27 431 80 465
rect 27 397 35 431
rect 69 397 80 431
rect 27 368 80 397
rect 110 592 160 616
rect 110 579 175 592
rect 110 545 126 579
rect 160 545 175 579
rect 110 511 175 545
rect 110 477 126 511
rect 160 477 175 511
rect 110 443 175 477
rect 110 409 126 443
rect 160 409 175 443
rect 110 368 175 409
rect 205 553 261 592
rect 205 519 216 553
rect 250 519 261 553
rect 205 485 261 519
rect 205 451 216 485
rect 250 451 261 485
rect 205 417 261 451
rect 205 383 216 417
rect 250 383 261 417
rect 205 368 261 383
rect 291 567 345 592
rect 291 533 303 567
rect 337 533 345 567
rect 695 567 748 616
rect 291 524 345 533
rect 695 533 703 567
rect 737 533 748 567
rect 695 524 748 533
rect 291 499 360 524
rect 291 465 303 499
rect 337 465 360 499
rect 291 440 360 465
rect 680 499 748 524
rect 680 465 703 499
rect 737 465 748 499
rect 680 440 748 465
rect 291 368 345 440
rect 695 431 748 440
rect 695 397 703 431
rect 737 397 748 431
rect 695 368 748 397
rect 778 567 831 616
rect 778 533 789 567
rect 823 533 831 567
rect 778 524 831 533
rect 778 499 846 524
rect 778 465 789 499
rect 823 465 846 499
rect 778 440 846 465
rect 876 499 929 524
rect 876 465 887 499
rect 921 465 929 499
rect 876 440 929 465
rect 778 431 831 440
rect 778 397 789 431
rect 823 397 831 431
rect 778 368 831 397
<< ndiffc >>
rect 35 151 69 185
rect 35 83 69 117
rect 126 151 160 185
rect 126 83 160 117
rect 216 151 250 185
rect 216 83 250 117
rect 703 161 737 195
rect 303 83 337 117
rect 703 93 737 127
rect 789 83 823 117
rect 887 75 921 109
<< pdiffc >>
rect 35 533 69 567
rect 35 465 69 499
rect 35 397 69 431
rect 126 545 160 579
rect 126 477 160 511
rect 126 409 160 443
rect 216 519 250 553
rect 216 451 250 485
rect 216 383 250 417
rect 303 533 337 567
rect 703 533 737 567
rect 303 465 337 499
rect 703 465 737 499
rect 703 397 737 431
rect 789 533 823 567
rect 789 465 823 499
rect 887 465 921 499
rect 789 397 823 431
<< poly >>
rect 80 616 110 642
rect 175 592 205 618
rect 261 592 291 618
rect 748 616 778 642
rect 360 524 680 550
rect 80 323 110 368
rect 175 323 205 368
rect 261 323 291 368
rect 68 307 122 323
rect 68 273 78 307
rect 112 273 122 307
rect 68 257 122 273
rect 175 307 291 323
rect 175 273 216 307
rect 250 273 291 307
rect 175 257 291 273
rect 80 218 110 257
rect 175 218 205 257
rect 261 218 291 257
rect 360 307 680 440
rect 846 524 876 550
rect 748 323 778 368
rect 846 323 876 440
rect 360 273 409 307
rect 443 273 680 307
rect 360 154 680 273
rect 736 307 790 323
rect 736 273 746 307
rect 780 273 790 307
rect 736 257 790 273
rect 834 307 888 323
rect 834 273 844 307
rect 878 273 888 307
rect 834 257 888 273
rect 748 218 778 257
rect 80 24 110 50
rect 175 44 205 70
rect 261 44 291 70
rect 360 44 680 70
rect 846 134 876 257
rect 748 24 778 50
rect 846 24 876 50
<< polycont >>
rect 78 273 112 307
rect 216 273 250 307
rect 409 273 443 307
rect 746 273 780 307
rect 844 273 878 307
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
rect 929 649 960 683
rect 35 567 69 583
rect 35 499 69 533
rect 35 431 69 465
rect 35 381 69 397
rect 126 579 160 649
rect 126 511 160 545
rect 126 443 160 477
rect 126 393 160 409
rect 216 553 250 569
rect 216 485 250 519
rect 216 417 250 451
rect 303 567 337 649
rect 303 499 337 533
rect 303 449 337 465
rect 703 567 737 583
rect 703 499 737 533
rect 216 375 250 383
rect 703 431 737 465
rect 703 375 737 397
rect 789 567 823 583
rect 789 499 823 533
rect 789 431 823 465
rect 887 499 921 515
rect 887 449 921 465
rect 789 381 823 397
rect 216 341 337 375
rect 78 307 112 323
rect 303 307 337 341
rect 623 341 737 375
rect 623 307 657 341
rect 844 307 878 323
rect 200 273 216 307
rect 250 273 266 307
rect 303 273 409 307
rect 443 273 459 307
rect 730 273 746 307
rect 780 273 796 307
rect 78 257 112 273
rect 303 239 337 273
rect 216 205 337 239
rect 623 239 657 273
rect 844 239 878 273
rect 623 205 878 239
rect 35 185 69 201
rect 35 117 69 151
rect 35 67 69 83
rect 126 185 160 201
rect 126 117 160 151
rect 126 17 160 83
rect 216 185 250 205
rect 216 117 250 151
rect 703 195 737 205
rect 216 67 250 83
rect 303 117 337 133
rect 303 17 337 83
rect 703 127 737 161
rect 703 77 737 93
rect 789 117 823 133
rect 789 67 823 83
rect 887 109 921 117
rect 887 59 921 75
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
rect 929 -17 960 17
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
rect 35 465 69 499
rect 789 465 823 499
rect 887 465 921 499
rect 216 273 250 307
rect 623 273 657 307
rect 746 273 780 307
rect 35 83 69 117
rect 789 83 823 117
rect 887 117 921 151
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
<< metal1 >>
rect 0 683 960 715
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
rect 929 649 960 683
rect 0 617 960 649
rect 23 499 81 505
rect 23 465 35 499
rect 69 496 81 499
rect 777 499 835 505
rect 777 496 789 499
rect 69 468 789 496
rect 69 465 81 468
rect 23 459 81 465
rect 777 465 789 468
rect 823 465 835 499
rect 777 459 835 465
rect 881 499 927 511
rect 881 465 887 499
rect 921 465 927 499
rect 204 307 262 313
rect 204 273 216 307
rect 250 304 262 307
rect 611 307 669 313
rect 611 304 623 307
rect 250 276 623 304
rect 250 273 262 276
rect 204 267 262 273
rect 611 273 623 276
rect 657 273 669 307
rect 611 267 669 273
rect 734 307 792 313
rect 734 273 746 307
rect 780 304 792 307
rect 881 304 927 465
rect 780 276 927 304
rect 780 273 792 276
rect 734 267 792 273
rect 881 151 927 276
rect 23 117 81 123
rect 23 83 35 117
rect 69 114 81 117
rect 777 117 835 123
rect 777 114 789 117
rect 69 86 789 114
rect 69 83 81 86
rect 23 77 81 83
rect 777 83 789 86
rect 823 83 835 117
rect 881 117 887 151
rect 921 117 927 151
rect 881 105 927 117
rect 777 77 835 83
rect 0 17 960 49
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
rect 929 -17 960 17
rect 0 -49 960 -17
<< labels >>
rlabel metal1 0 0 960 49 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 617 960 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 0 0 960 332 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 0 580 960 666 0 VPB
port 4 nsew power bidirectional
rlabel locali 730 273 746 307 0 A
port 5 nsew signal input
rlabel locali 78 257 112 323 0 B
port 6 nsew signal input
rlabel locali 216 341 250 569 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 960 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 960 332
string MASKHINTS_PSDM 0 332 960 704
<< end >>
