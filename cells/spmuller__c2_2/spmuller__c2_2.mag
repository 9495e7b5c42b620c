magic
tech sky130A
magscale 1 2
timestamp 1797391198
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
rect 360 70 560 154
rect 628 50 658 218
rect 726 50 756 134
<< pmos >>
rect 80 368 110 616
rect 175 368 205 592
rect 261 368 291 592
rect 360 440 560 524
rect 628 368 658 616
rect 726 440 756 524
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
rect 575 195 628 218
rect 575 161 583 195
rect 617 161 628 195
rect 575 154 628 161
rect 291 117 360 154
rect 291 83 303 117
rect 337 83 360 117
rect 291 70 360 83
rect 560 127 628 154
rect 560 93 583 127
rect 617 93 628 127
rect 560 70 628 93
rect 110 50 160 70
rect 575 50 628 70
rect 658 134 711 218
rect 658 117 726 134
rect 658 83 669 117
rect 703 83 726 117
rect 658 50 726 83
rect 756 109 877 134
rect 756 75 835 109
rect 869 75 877 109
rect 756 50 877 75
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
rect 575 567 628 616
rect 291 524 345 533
rect 575 533 583 567
rect 617 533 628 567
rect 575 524 628 533
rect 291 499 360 524
rect 291 465 303 499
rect 337 465 360 499
rect 291 440 360 465
rect 560 499 628 524
rect 560 465 583 499
rect 617 465 628 499
rect 560 440 628 465
rect 291 368 345 440
rect 575 431 628 440
rect 575 397 583 431
rect 617 397 628 431
rect 575 368 628 397
rect 658 567 711 616
rect 658 533 669 567
rect 703 533 711 567
rect 658 524 711 533
rect 658 499 726 524
rect 658 465 669 499
rect 703 465 726 499
rect 658 440 726 465
rect 756 499 809 524
rect 756 465 767 499
rect 801 465 809 499
rect 756 440 809 465
rect 658 431 711 440
rect 658 397 669 431
rect 703 397 711 431
rect 658 368 711 397
<< ndiffc >>
rect 35 151 69 185
rect 35 83 69 117
rect 126 151 160 185
rect 126 83 160 117
rect 216 151 250 185
rect 216 83 250 117
rect 583 161 617 195
rect 303 83 337 117
rect 583 93 617 127
rect 669 83 703 117
rect 835 75 869 109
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
rect 583 533 617 567
rect 303 465 337 499
rect 583 465 617 499
rect 583 397 617 431
rect 669 533 703 567
rect 669 465 703 499
rect 767 465 801 499
rect 669 397 703 431
<< poly >>
rect 80 616 110 642
rect 175 592 205 618
rect 261 592 291 618
rect 628 616 658 642
rect 360 524 560 550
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
rect 360 307 560 440
rect 726 524 756 550
rect 628 323 658 368
rect 726 323 756 440
rect 360 273 409 307
rect 443 273 560 307
rect 360 154 560 273
rect 616 307 670 323
rect 616 273 626 307
rect 660 273 670 307
rect 616 257 670 273
rect 714 307 768 323
rect 714 273 724 307
rect 758 273 768 307
rect 714 257 768 273
rect 628 218 658 257
rect 80 24 110 50
rect 175 44 205 70
rect 261 44 291 70
rect 360 44 560 70
rect 726 134 756 257
rect 628 24 658 50
rect 726 24 756 50
<< polycont >>
rect 78 273 112 307
rect 216 273 250 307
rect 409 273 443 307
rect 626 273 660 307
rect 724 273 758 307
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
rect 583 567 617 583
rect 583 499 617 533
rect 216 375 250 383
rect 583 431 617 465
rect 583 375 617 397
rect 669 567 703 583
rect 669 499 703 533
rect 669 431 703 465
rect 767 499 801 515
rect 767 449 801 465
rect 669 381 703 397
rect 216 341 337 375
rect 78 307 112 323
rect 303 307 337 341
rect 503 341 617 375
rect 503 307 537 341
rect 724 307 758 323
rect 200 273 216 307
rect 250 273 266 307
rect 303 273 409 307
rect 443 273 459 307
rect 610 273 626 307
rect 660 273 676 307
rect 78 257 112 273
rect 303 239 337 273
rect 216 205 337 239
rect 503 239 537 273
rect 724 239 758 273
rect 503 205 758 239
rect 35 185 69 201
rect 35 117 69 151
rect 35 67 69 83
rect 126 185 160 201
rect 126 117 160 151
rect 126 17 160 83
rect 216 185 250 205
rect 216 117 250 151
rect 583 195 617 205
rect 216 67 250 83
rect 303 117 337 133
rect 303 17 337 83
rect 583 127 617 161
rect 583 77 617 93
rect 669 117 703 133
rect 669 67 703 83
rect 835 109 869 649
rect 835 59 869 75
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
rect 669 465 703 499
rect 767 465 801 499
rect 216 273 250 307
rect 503 273 537 307
rect 35 83 69 117
rect 669 83 703 117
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
rect 657 499 715 505
rect 657 496 669 499
rect 69 468 669 496
rect 69 465 81 468
rect 23 459 81 465
rect 657 465 669 468
rect 703 465 715 499
rect 657 459 715 465
rect 761 499 807 511
rect 761 465 767 499
rect 801 465 807 499
rect 204 307 262 313
rect 204 273 216 307
rect 250 304 262 307
rect 491 307 549 313
rect 491 304 503 307
rect 250 276 503 304
rect 250 273 262 276
rect 204 267 262 273
rect 491 273 503 276
rect 537 273 549 307
rect 491 267 549 273
rect 23 117 81 123
rect 23 83 35 117
rect 69 114 81 117
rect 657 117 715 123
rect 657 114 669 117
rect 69 86 669 114
rect 69 83 81 86
rect 23 77 81 83
rect 657 83 669 86
rect 703 83 715 117
rect 657 77 715 83
rect 761 49 807 465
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
rlabel locali 610 273 676 307 0 A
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
