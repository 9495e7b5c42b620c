magic
tech sky130A
magscale 1 2
timestamp 1797388107
<< checkpaint >>
rect -1298 1964 2412 1975
rect -1298 -928 2450 1964
rect -1298 -1309 2412 -928
<< nwell >>
rect -38 332 1190 704
<< pwell >>
rect 0 0 1152 332
<< nmos >>
rect 80 70 110 218
rect 178 70 538 154
rect 606 70 636 218
rect 678 70 708 218
rect 774 70 804 218
rect 964 134 994 218
<< pmos >>
rect 80 368 110 618
rect 178 534 538 618
rect 606 368 636 618
rect 678 368 708 618
rect 774 368 804 618
rect 964 368 994 452
<< ndiff >>
rect 27 202 80 218
rect 27 168 35 202
rect 69 168 80 202
rect 27 118 80 168
rect 27 84 35 118
rect 69 84 80 118
rect 27 70 80 84
rect 110 154 163 218
rect 556 154 606 218
rect 110 118 178 154
rect 110 84 121 118
rect 155 84 178 118
rect 110 70 178 84
rect 538 118 606 154
rect 538 84 561 118
rect 595 84 606 118
rect 538 70 606 84
rect 636 70 678 218
rect 708 193 774 218
rect 708 159 729 193
rect 763 159 774 193
rect 708 70 774 159
rect 804 118 857 218
rect 911 193 964 218
rect 911 159 919 193
rect 953 159 964 193
rect 911 134 964 159
rect 994 193 1115 218
rect 994 159 1073 193
rect 1107 159 1115 193
rect 994 134 1115 159
rect 804 84 815 118
rect 849 84 857 118
rect 804 70 857 84
<< pdiff >>
rect 27 587 80 618
rect 27 553 35 587
rect 69 553 80 587
rect 27 507 80 553
rect 27 473 35 507
rect 69 473 80 507
rect 27 427 80 473
rect 27 393 35 427
rect 69 393 80 427
rect 27 368 80 393
rect 110 593 178 618
rect 110 559 121 593
rect 155 559 178 593
rect 110 534 178 559
rect 538 593 606 618
rect 538 559 561 593
rect 595 559 606 593
rect 538 534 606 559
rect 110 507 163 534
rect 110 473 121 507
rect 155 473 163 507
rect 110 368 163 473
rect 556 368 606 534
rect 636 368 678 618
rect 708 427 774 618
rect 708 393 729 427
rect 763 393 774 427
rect 708 368 774 393
rect 804 597 857 618
rect 804 563 815 597
rect 849 563 857 597
rect 804 517 857 563
rect 804 483 815 517
rect 849 483 857 517
rect 804 368 857 483
rect 911 427 964 452
rect 911 393 919 427
rect 953 393 964 427
rect 911 368 964 393
rect 994 427 1047 452
rect 994 393 1005 427
rect 1039 393 1047 427
rect 994 368 1047 393
<< ndiffc >>
rect 35 168 69 202
rect 35 84 69 118
rect 121 84 155 118
rect 561 84 595 118
rect 729 159 763 193
rect 919 159 953 193
rect 1073 159 1107 193
rect 815 84 849 118
<< pdiffc >>
rect 35 553 69 587
rect 35 473 69 507
rect 35 393 69 427
rect 121 559 155 593
rect 561 559 595 593
rect 121 473 155 507
rect 729 393 763 427
rect 815 563 849 597
rect 815 483 849 517
rect 919 393 953 427
rect 1005 393 1039 427
<< poly >>
rect 80 618 110 644
rect 178 618 538 644
rect 606 618 636 644
rect 678 618 708 644
rect 774 618 804 644
rect 178 508 538 534
rect 80 333 110 368
rect 80 317 151 333
rect 80 283 107 317
rect 141 283 151 317
rect 80 267 151 283
rect 80 218 110 267
rect 194 226 248 508
rect 964 452 994 478
rect 606 333 636 368
rect 582 317 636 333
rect 582 283 592 317
rect 626 283 636 317
rect 582 267 636 283
rect 194 192 204 226
rect 238 192 248 226
rect 606 218 636 267
rect 678 333 708 368
rect 774 333 804 368
rect 964 333 994 368
rect 678 317 732 333
rect 678 283 688 317
rect 722 283 732 317
rect 678 267 732 283
rect 774 317 828 333
rect 774 283 784 317
rect 818 283 828 317
rect 774 267 828 283
rect 909 317 994 333
rect 909 283 919 317
rect 953 283 994 317
rect 909 267 994 283
rect 678 218 708 267
rect 774 218 804 267
rect 964 218 994 267
rect 194 180 248 192
rect 178 154 538 180
rect 964 108 994 134
rect 80 44 110 70
rect 178 44 538 70
rect 606 44 636 70
rect 678 44 708 70
rect 774 44 804 70
<< polycont >>
rect 107 283 141 317
rect 592 283 626 317
rect 204 192 238 226
rect 688 283 722 317
rect 784 283 818 317
rect 919 283 953 317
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
rect 35 587 69 603
rect 35 507 69 553
rect 35 427 69 473
rect 121 593 155 649
rect 121 507 155 559
rect 561 593 595 609
rect 561 557 595 559
rect 543 523 595 557
rect 815 597 849 649
rect 121 457 155 473
rect 815 517 849 563
rect 815 467 849 483
rect 1005 427 1039 443
rect 713 393 729 427
rect 763 393 919 427
rect 953 393 969 427
rect 35 226 69 393
rect 107 317 141 333
rect 107 267 141 283
rect 592 317 626 333
rect 592 267 626 283
rect 688 317 722 333
rect 688 267 722 283
rect 784 317 818 333
rect 784 267 818 283
rect 919 317 953 333
rect 919 267 953 283
rect 35 202 204 226
rect 69 192 204 202
rect 238 192 254 226
rect 35 118 69 168
rect 543 141 595 175
rect 713 159 729 193
rect 763 159 919 193
rect 953 159 969 193
rect 561 118 595 141
rect 35 68 69 84
rect 105 84 121 118
rect 155 84 171 118
rect 105 17 171 84
rect 561 68 595 84
rect 799 84 815 118
rect 849 84 865 118
rect 799 17 865 84
rect 1005 17 1039 393
rect 1073 193 1107 649
rect 1073 143 1107 159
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
rect 509 523 543 557
rect 107 283 141 317
rect 919 283 953 317
rect 509 141 543 175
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
rect 503 557 549 569
rect 503 523 509 557
rect 543 523 549 557
rect 101 317 147 329
rect 101 283 107 317
rect 141 283 147 317
rect 101 260 147 283
rect 503 260 549 523
rect 913 317 959 329
rect 913 283 919 317
rect 953 283 959 317
rect 913 260 959 283
rect 101 230 959 260
rect 503 175 549 230
rect 503 141 509 175
rect 543 141 549 175
rect 503 129 549 141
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
rlabel locali 784 267 818 333 0 A
port 5 nsew signal input
rlabel locali 688 267 722 333 0 B
port 6 nsew signal input
rlabel locali 592 267 626 333 0 C
port 7 nsew signal input
rlabel locali 35 368 69 603 0 Q
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1152 332
string MASKHINTS_PSDM 0 332 1152 704
<< end >>
