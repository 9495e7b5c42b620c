magic
tech sky130A
magscale 1 2
timestamp 1797387709
<< checkpaint >>
rect -1298 -1309 2162 1975
<< nwell >>
rect -38 332 902 704
<< pwell >>
rect 0 0 864 332
<< nmos >>
rect 84 60 114 208
rect 202 60 402 144
rect 470 60 500 208
rect 556 60 586 208
rect 750 60 780 144
<< pmos >>
rect 84 368 114 592
rect 202 508 402 592
rect 470 368 500 592
rect 556 368 586 592
rect 750 368 780 452
<< ndiff >>
rect 27 194 84 208
rect 27 160 39 194
rect 73 160 84 194
rect 27 116 84 160
rect 27 82 39 116
rect 73 82 84 116
rect 27 60 84 82
rect 114 144 167 208
rect 417 194 470 208
rect 417 160 425 194
rect 459 160 470 194
rect 417 144 470 160
rect 114 116 202 144
rect 114 82 125 116
rect 159 82 202 116
rect 114 60 202 82
rect 402 116 470 144
rect 402 82 425 116
rect 459 82 470 116
rect 402 60 470 82
rect 500 194 556 208
rect 500 160 511 194
rect 545 160 556 194
rect 500 60 556 160
rect 586 108 643 208
rect 586 74 597 108
rect 631 74 643 108
rect 586 60 643 74
rect 697 124 750 144
rect 697 90 705 124
rect 739 90 750 124
rect 697 60 750 90
rect 780 124 833 144
rect 780 90 791 124
rect 825 90 833 124
rect 780 60 833 90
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
rect 114 580 202 592
rect 114 546 125 580
rect 159 546 202 580
rect 114 508 202 546
rect 402 580 470 592
rect 402 546 425 580
rect 459 546 470 580
rect 402 508 470 546
rect 114 496 167 508
rect 114 462 125 496
rect 159 462 167 496
rect 114 368 167 462
rect 417 496 470 508
rect 417 462 425 496
rect 459 462 470 496
rect 417 368 470 462
rect 500 427 556 592
rect 500 393 511 427
rect 545 393 556 427
rect 500 368 556 393
rect 586 580 643 592
rect 586 546 597 580
rect 631 546 643 580
rect 586 368 643 546
rect 697 427 750 452
rect 697 393 705 427
rect 739 393 750 427
rect 697 368 750 393
rect 780 427 833 452
rect 780 393 791 427
rect 825 393 833 427
rect 780 368 833 393
<< ndiffc >>
rect 39 160 73 194
rect 39 82 73 116
rect 425 160 459 194
rect 125 82 159 116
rect 425 82 459 116
rect 511 160 545 194
rect 597 74 631 108
rect 705 90 739 124
rect 791 90 825 124
<< pdiffc >>
rect 39 543 73 577
rect 39 463 73 497
rect 39 383 73 417
rect 125 546 159 580
rect 425 546 459 580
rect 125 462 159 496
rect 425 462 459 496
rect 511 393 545 427
rect 597 546 631 580
rect 705 393 739 427
rect 791 393 825 427
<< poly >>
rect 84 592 114 618
rect 202 592 402 618
rect 470 592 500 618
rect 556 592 586 618
rect 202 482 402 508
rect 84 333 114 368
rect 84 317 160 333
rect 84 283 116 317
rect 150 283 160 317
rect 84 267 160 283
rect 84 208 114 267
rect 202 232 232 482
rect 314 424 368 440
rect 314 390 324 424
rect 358 390 368 424
rect 314 374 368 390
rect 338 352 368 374
rect 750 452 780 478
rect 470 352 500 368
rect 338 320 500 352
rect 556 333 586 368
rect 750 333 780 368
rect 544 317 598 333
rect 544 283 554 317
rect 588 283 598 317
rect 314 266 368 278
rect 544 267 598 283
rect 738 317 792 333
rect 738 283 748 317
rect 782 283 792 317
rect 738 267 792 283
rect 314 262 500 266
rect 202 216 256 232
rect 202 182 212 216
rect 246 182 256 216
rect 314 228 324 262
rect 358 236 500 262
rect 358 228 368 236
rect 314 212 368 228
rect 470 208 500 236
rect 556 208 586 267
rect 202 170 256 182
rect 202 144 402 170
rect 750 144 780 267
rect 84 34 114 60
rect 202 34 402 60
rect 470 34 500 60
rect 556 34 586 60
rect 750 34 780 60
<< polycont >>
rect 116 283 150 317
rect 324 390 358 424
rect 554 283 588 317
rect 748 283 782 317
rect 212 182 246 216
rect 324 228 358 262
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
rect 833 649 864 683
rect 39 577 73 593
rect 39 497 73 543
rect 39 417 73 463
rect 125 580 159 649
rect 125 496 159 546
rect 125 446 159 462
rect 425 580 459 596
rect 425 496 459 546
rect 597 580 631 649
rect 597 530 631 546
rect 39 216 73 383
rect 324 424 358 440
rect 324 374 358 390
rect 116 317 150 333
rect 116 267 150 283
rect 425 317 459 462
rect 791 427 825 443
rect 495 393 511 427
rect 545 393 705 427
rect 739 393 755 427
rect 791 377 825 393
rect 324 262 358 278
rect 39 194 212 216
rect 73 182 212 194
rect 246 182 262 216
rect 324 212 358 228
rect 425 194 459 283
rect 554 317 588 333
rect 748 317 782 333
rect 665 283 748 317
rect 782 283 798 317
rect 554 267 588 283
rect 748 267 782 283
rect 39 116 73 160
rect 495 160 511 194
rect 545 160 825 194
rect 39 66 73 82
rect 125 116 159 132
rect 125 17 159 82
rect 425 116 459 160
rect 791 124 825 160
rect 425 66 459 82
rect 597 108 631 124
rect 689 90 705 124
rect 739 90 755 124
rect 791 74 825 90
rect 597 17 631 74
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 864 17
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
rect 116 283 150 317
rect 791 393 825 427
rect 425 283 459 317
rect 631 283 665 317
rect 705 90 739 124
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
<< metal1 >>
rect 0 683 864 715
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 864 683
rect 0 617 864 649
rect 110 317 671 329
rect 110 283 116 317
rect 150 283 425 317
rect 459 283 631 317
rect 665 283 671 317
rect 110 271 671 283
rect 699 124 745 617
rect 699 90 705 124
rect 739 90 745 124
rect 699 78 745 90
rect 785 427 831 439
rect 785 393 791 427
rect 825 393 831 427
rect 785 49 831 393
rect 0 17 864 49
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 864 17
rect 0 -49 864 -17
<< labels >>
rlabel metal1 0 0 864 49 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 617 864 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 0 0 864 332 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 0 580 864 666 0 VPB
port 4 nsew power bidirectional
rlabel locali 554 267 588 333 0 A
port 5 nsew signal input
rlabel locali 324 212 358 278 0 P
port 6 nsew signal input
rlabel locali 324 374 358 440 0 M
port 7 nsew signal input
rlabel locali 39 368 73 593 0 Q
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 864 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 864 332
string MASKHINTS_PSDM 0 332 864 704
<< end >>
