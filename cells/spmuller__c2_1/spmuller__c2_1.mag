magic
tech sky130A
magscale 1 2
timestamp 1797410613
<< checkpaint >>
rect -1298 -1309 2450 1975
<< nwell >>
rect -38 332 1190 704
<< pwell >>
rect 0 0 1152 332
<< nmos >>
rect 84 70 114 218
rect 202 70 562 154
rect 630 70 660 218
rect 716 70 746 218
rect 914 134 944 218
<< pmos >>
rect 84 368 114 592
rect 202 508 562 592
rect 630 368 660 592
rect 716 368 746 592
rect 914 368 944 452
<< ndiff >>
rect 27 202 84 218
rect 27 168 39 202
rect 73 168 84 202
rect 27 118 84 168
rect 27 84 39 118
rect 73 84 84 118
rect 27 70 84 84
rect 114 154 187 218
rect 577 154 630 218
rect 114 118 202 154
rect 114 84 125 118
rect 159 84 202 118
rect 114 70 202 84
rect 562 118 630 154
rect 562 84 585 118
rect 619 84 630 118
rect 562 70 630 84
rect 660 193 716 218
rect 660 159 671 193
rect 705 159 716 193
rect 660 70 716 159
rect 746 118 803 218
rect 857 193 914 218
rect 857 159 869 193
rect 903 159 914 193
rect 857 134 914 159
rect 944 193 1069 218
rect 944 159 1023 193
rect 1057 159 1069 193
rect 944 134 1069 159
rect 746 84 757 118
rect 791 84 803 118
rect 746 70 803 84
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
rect 562 578 630 592
rect 562 544 585 578
rect 619 544 630 578
rect 562 508 630 544
rect 114 487 187 508
rect 114 453 125 487
rect 159 453 187 487
rect 114 368 187 453
rect 577 477 630 508
rect 577 443 585 477
rect 619 443 630 477
rect 577 368 630 443
rect 660 416 716 592
rect 660 382 671 416
rect 705 382 716 416
rect 660 368 716 382
rect 746 578 803 592
rect 746 544 757 578
rect 791 544 803 578
rect 746 368 803 544
rect 857 416 914 452
rect 857 382 869 416
rect 903 382 914 416
rect 857 368 914 382
rect 944 416 1001 452
rect 944 382 955 416
rect 989 382 1001 416
rect 944 368 1001 382
<< ndiffc >>
rect 39 168 73 202
rect 39 84 73 118
rect 125 84 159 118
rect 585 84 619 118
rect 671 159 705 193
rect 869 159 903 193
rect 1023 159 1057 193
rect 757 84 791 118
<< pdiffc >>
rect 39 543 73 577
rect 39 463 73 497
rect 39 383 73 417
rect 125 544 159 578
rect 585 544 619 578
rect 125 453 159 487
rect 585 443 619 477
rect 671 382 705 416
rect 757 544 791 578
rect 869 382 903 416
rect 955 382 989 416
<< poly >>
rect 84 592 114 618
rect 202 592 562 618
rect 630 592 660 618
rect 716 592 746 618
rect 84 333 114 368
rect 84 317 160 333
rect 84 283 116 317
rect 150 283 160 317
rect 84 267 160 283
rect 84 218 114 267
rect 202 226 562 508
rect 914 452 944 478
rect 630 333 660 368
rect 716 333 746 368
rect 914 333 944 368
rect 609 317 663 333
rect 609 283 619 317
rect 653 283 663 317
rect 609 267 663 283
rect 713 317 767 333
rect 713 283 723 317
rect 757 283 767 317
rect 713 267 767 283
rect 877 317 944 333
rect 877 283 887 317
rect 921 283 944 317
rect 877 267 944 283
rect 202 192 283 226
rect 317 192 562 226
rect 630 218 660 267
rect 716 218 746 267
rect 914 218 944 267
rect 202 154 562 192
rect 914 108 944 134
rect 84 44 114 70
rect 202 44 562 70
rect 630 44 660 70
rect 716 44 746 70
<< polycont >>
rect 116 283 150 317
rect 619 283 653 317
rect 723 283 757 317
rect 887 283 921 317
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
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1152 683
rect 39 577 73 593
rect 39 497 73 543
rect 39 417 73 463
rect 125 578 159 649
rect 125 487 159 544
rect 585 578 619 594
rect 741 578 807 649
rect 741 544 757 578
rect 791 544 807 578
rect 585 477 619 544
rect 125 437 159 453
rect 520 427 527 461
rect 561 443 585 461
rect 561 427 619 443
rect 955 416 1057 432
rect 39 226 73 383
rect 655 382 671 416
rect 705 382 869 416
rect 903 382 919 416
rect 989 382 1057 416
rect 955 366 1057 382
rect 619 343 653 348
rect 116 317 150 333
rect 116 267 150 283
rect 619 267 653 283
rect 723 317 757 333
rect 723 267 757 283
rect 887 317 921 333
rect 887 267 921 283
rect 1023 317 1057 366
rect 39 202 283 226
rect 73 192 283 202
rect 317 192 333 226
rect 39 118 73 168
rect 520 166 527 200
rect 561 166 619 200
rect 1023 193 1057 283
rect 585 118 619 166
rect 655 159 671 193
rect 705 159 869 193
rect 903 159 919 193
rect 1023 143 1057 159
rect 39 68 73 84
rect 109 84 125 118
rect 159 84 175 118
rect 109 17 175 84
rect 585 68 619 84
rect 741 84 757 118
rect 791 84 807 118
rect 741 17 807 84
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
rect 1121 -17 1152 17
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
rect 527 427 561 461
rect 116 283 150 317
rect 619 317 653 343
rect 619 309 653 317
rect 887 283 921 317
rect 1023 283 1057 317
rect 527 166 561 200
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
<< metal1 >>
rect 0 683 1152 715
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
rect 1121 649 1152 683
rect 0 617 1152 649
rect 521 461 567 474
rect 521 427 527 461
rect 561 427 567 461
rect 110 317 156 329
rect 110 283 116 317
rect 150 283 156 317
rect 110 260 156 283
rect 521 260 567 427
rect 613 380 1063 420
rect 613 343 659 380
rect 613 309 619 343
rect 653 309 659 343
rect 613 297 659 309
rect 881 317 927 329
rect 881 283 887 317
rect 921 283 927 317
rect 881 260 927 283
rect 1017 317 1063 380
rect 1017 283 1023 317
rect 1057 283 1063 317
rect 1017 271 1063 283
rect 110 230 927 260
rect 521 200 567 230
rect 521 166 527 200
rect 561 166 567 200
rect 521 154 567 166
rect 0 17 1152 49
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
rect 1121 -17 1152 17
rect 0 -49 1152 -17
<< labels >>
rlabel metal1 0 0 1152 49 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 617 1152 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 0 0 1152 332 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 0 580 1152 666 0 VPB
port 4 nsew power bidirectional
rlabel locali 619 267 653 283 0 A
port 5 nsew signal input
rlabel locali 723 267 757 333 0 B
port 6 nsew signal input
rlabel locali 39 368 73 593 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1152 332
string MASKHINTS_PSDM 0 332 1152 704
<< end >>
