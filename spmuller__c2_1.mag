magic
tech sky130A
magscale 1 2
timestamp 1797386942
<< checkpaint >>
rect -1298 -1309 2258 1975
<< nwell >>
rect -38 332 998 704
<< pwell >>
rect 0 0 960 332
<< nmos >>
rect 84 70 114 218
rect 202 70 402 154
rect 470 70 500 218
rect 556 70 586 218
rect 754 134 784 218
<< pmos >>
rect 84 368 114 592
rect 202 508 402 592
rect 470 368 500 592
rect 556 368 586 592
rect 754 368 784 452
<< ndiff >>
rect 27 202 84 218
rect 27 168 39 202
rect 73 168 84 202
rect 27 118 84 168
rect 27 84 39 118
rect 73 84 84 118
rect 27 70 84 84
rect 114 154 187 218
rect 417 154 470 218
rect 114 118 202 154
rect 114 84 125 118
rect 159 84 202 118
rect 114 70 202 84
rect 402 118 470 154
rect 402 84 425 118
rect 459 84 470 118
rect 402 70 470 84
rect 500 70 556 218
rect 586 118 643 218
rect 697 193 754 218
rect 697 159 709 193
rect 743 159 754 193
rect 697 134 754 159
rect 784 193 909 218
rect 784 159 863 193
rect 897 159 909 193
rect 784 134 909 159
rect 586 84 597 118
rect 631 84 643 118
rect 586 70 643 84
<< pdiff >>
rect 27 577 84 592
rect 27 543 39 577
rect 73 543 84 577
rect 27 497 84 543
rect 27 463 39 497
rect 73 463 84 497
rect 27 417 84 463
rect 27 383 39 417
rect 73 383 84 417
rect 27 368 84 383
rect 114 578 202 592
rect 114 544 125 578
rect 159 544 202 578
rect 114 508 202 544
rect 402 578 470 592
rect 402 544 425 578
rect 459 544 470 578
rect 402 508 470 544
rect 114 487 187 508
rect 114 453 125 487
rect 159 453 187 487
rect 114 368 187 453
rect 417 477 470 508
rect 417 443 425 477
rect 459 443 470 477
rect 417 368 470 443
rect 500 416 556 592
rect 500 382 511 416
rect 545 382 556 416
rect 500 368 556 382
rect 586 578 643 592
rect 586 544 597 578
rect 631 544 643 578
rect 586 368 643 544
rect 697 416 754 452
rect 697 382 709 416
rect 743 382 754 416
rect 697 368 754 382
rect 784 416 841 452
rect 784 382 795 416
rect 829 382 841 416
rect 784 368 841 382
<< ndiffc >>
rect 39 168 73 202
rect 39 84 73 118
rect 125 84 159 118
rect 425 84 459 118
rect 709 159 743 193
rect 863 159 897 193
rect 597 84 631 118
<< pdiffc >>
rect 39 543 73 577
rect 39 463 73 497
rect 39 383 73 417
rect 125 544 159 578
rect 425 544 459 578
rect 125 453 159 487
rect 425 443 459 477
rect 511 382 545 416
rect 597 544 631 578
rect 709 382 743 416
rect 795 382 829 416
<< poly >>
rect 84 592 114 618
rect 202 592 402 618
rect 470 592 500 618
rect 556 592 586 618
rect 84 333 114 368
rect 84 317 160 333
rect 84 283 116 317
rect 150 283 160 317
rect 84 267 160 283
rect 84 218 114 267
rect 202 226 402 508
rect 754 452 784 478
rect 470 333 500 368
rect 556 333 586 368
rect 754 333 784 368
rect 449 317 503 333
rect 449 283 459 317
rect 493 283 503 317
rect 449 267 503 283
rect 553 317 607 333
rect 553 283 563 317
rect 597 283 607 317
rect 553 267 607 283
rect 717 317 784 333
rect 717 283 727 317
rect 761 283 784 317
rect 717 267 784 283
rect 202 192 283 226
rect 317 192 402 226
rect 470 218 500 267
rect 556 218 586 267
rect 754 218 784 267
rect 202 154 402 192
rect 754 108 784 134
rect 84 44 114 70
rect 202 44 402 70
rect 470 44 500 70
rect 556 44 586 70
<< polycont >>
rect 116 283 150 317
rect 459 283 493 317
rect 563 283 597 317
rect 727 283 761 317
rect 283 192 317 226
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
rect 39 577 73 593
rect 39 497 73 543
rect 125 578 159 649
rect 125 534 159 544
rect 93 500 159 534
rect 39 417 73 463
rect 125 487 159 500
rect 125 437 159 453
rect 425 578 459 594
rect 581 578 647 649
rect 581 544 597 578
rect 631 544 647 578
rect 425 477 459 544
rect 425 427 459 443
rect 795 416 829 432
rect 39 226 73 383
rect 495 382 511 416
rect 545 382 709 416
rect 743 382 759 416
rect 116 317 150 333
rect 116 267 150 283
rect 459 317 493 333
rect 459 267 493 283
rect 563 317 597 333
rect 563 267 597 283
rect 727 317 761 333
rect 727 267 761 283
rect 39 202 283 226
rect 73 192 283 202
rect 317 192 333 226
rect 39 118 73 168
rect 425 118 459 166
rect 495 159 511 193
rect 545 159 709 193
rect 743 159 759 193
rect 39 68 73 84
rect 109 84 125 118
rect 159 84 175 118
rect 109 17 175 84
rect 425 68 459 84
rect 581 84 597 118
rect 631 84 647 118
rect 581 17 647 84
rect 795 17 829 382
rect 863 193 897 649
rect 863 143 897 159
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
rect 425 443 459 477
rect 116 283 150 317
rect 727 283 761 317
rect 425 166 459 200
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
rect 419 477 465 489
rect 419 443 425 477
rect 459 443 465 477
rect 419 390 465 443
rect 110 317 156 329
rect 110 283 116 317
rect 150 283 156 317
rect 110 260 156 283
rect 419 260 465 320
rect 721 317 767 329
rect 721 283 727 317
rect 761 283 767 317
rect 721 260 767 283
rect 110 230 767 260
rect 419 200 465 230
rect 419 166 425 200
rect 459 166 465 200
rect 419 154 465 166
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
rlabel locali 459 267 493 333 0 A
port 5 nsew signal input
rlabel locali 563 267 597 333 0 B
port 6 nsew signal input
rlabel locali 39 368 73 593 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 960 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 960 332
string MASKHINTS_PSDM 0 332 960 704
<< end >>
