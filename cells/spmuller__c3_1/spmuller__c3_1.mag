magic
tech sky130A
magscale 1 2
timestamp 1797398414
<< checkpaint >>
rect -1298 -1309 2450 1975
<< nwell >>
rect -38 332 1190 704
<< pwell >>
rect 0 0 1152 332
<< nmos >>
rect 80 70 110 218
rect 178 70 598 154
rect 666 70 696 218
rect 762 70 792 218
rect 834 70 864 218
rect 1024 134 1054 218
<< pmos >>
rect 80 368 110 618
rect 178 534 598 618
rect 666 368 696 618
rect 762 368 792 618
rect 834 368 864 618
rect 1024 368 1054 452
<< ndiff >>
rect 27 202 80 218
rect 27 168 35 202
rect 69 168 80 202
rect 27 118 80 168
rect 27 84 35 118
rect 69 84 80 118
rect 27 70 80 84
rect 110 154 163 218
rect 616 154 666 218
rect 110 118 178 154
rect 110 84 121 118
rect 155 84 178 118
rect 110 70 178 84
rect 598 118 666 154
rect 598 84 621 118
rect 655 84 666 118
rect 598 70 666 84
rect 696 193 762 218
rect 696 159 712 193
rect 746 159 762 193
rect 696 70 762 159
rect 792 70 834 218
rect 864 118 917 218
rect 971 193 1024 218
rect 971 159 979 193
rect 1013 159 1024 193
rect 971 134 1024 159
rect 1054 193 1107 218
rect 1054 159 1065 193
rect 1099 159 1107 193
rect 1054 134 1107 159
rect 864 84 875 118
rect 909 84 917 118
rect 864 70 917 84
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
rect 598 593 666 618
rect 598 559 621 593
rect 655 559 666 593
rect 598 534 666 559
rect 110 507 163 534
rect 110 473 121 507
rect 155 473 163 507
rect 110 368 163 473
rect 616 368 666 534
rect 696 427 762 618
rect 696 393 712 427
rect 746 393 762 427
rect 696 368 762 393
rect 792 368 834 618
rect 864 597 917 618
rect 864 563 875 597
rect 909 563 917 597
rect 864 517 917 563
rect 864 483 875 517
rect 909 483 917 517
rect 864 368 917 483
rect 971 427 1024 452
rect 971 393 979 427
rect 1013 393 1024 427
rect 971 368 1024 393
rect 1054 427 1107 452
rect 1054 393 1065 427
rect 1099 393 1107 427
rect 1054 368 1107 393
<< ndiffc >>
rect 35 168 69 202
rect 35 84 69 118
rect 121 84 155 118
rect 621 84 655 118
rect 712 159 746 193
rect 979 159 1013 193
rect 1065 159 1099 193
rect 875 84 909 118
<< pdiffc >>
rect 35 553 69 587
rect 35 473 69 507
rect 35 393 69 427
rect 121 559 155 593
rect 621 559 655 593
rect 121 473 155 507
rect 712 393 746 427
rect 875 563 909 597
rect 875 483 909 517
rect 979 393 1013 427
rect 1065 393 1099 427
<< poly >>
rect 80 618 110 644
rect 178 618 598 644
rect 666 618 696 644
rect 762 618 792 644
rect 834 618 864 644
rect 178 508 598 534
rect 80 333 110 368
rect 80 317 151 333
rect 80 283 107 317
rect 141 283 151 317
rect 80 267 151 283
rect 80 218 110 267
rect 194 226 248 508
rect 1024 452 1054 478
rect 666 333 696 368
rect 762 333 792 368
rect 642 317 696 333
rect 642 283 652 317
rect 686 283 696 317
rect 642 267 696 283
rect 738 317 792 333
rect 738 283 748 317
rect 782 283 792 317
rect 738 267 792 283
rect 194 192 204 226
rect 238 192 248 226
rect 666 218 696 267
rect 762 218 792 267
rect 834 333 864 368
rect 1024 333 1054 368
rect 834 317 888 333
rect 834 283 844 317
rect 878 283 888 317
rect 834 267 888 283
rect 969 317 1054 333
rect 969 283 979 317
rect 1013 283 1054 317
rect 969 267 1054 283
rect 834 218 864 267
rect 1024 218 1054 267
rect 194 180 248 192
rect 178 154 598 180
rect 1024 108 1054 134
rect 80 44 110 70
rect 178 44 598 70
rect 666 44 696 70
rect 762 44 792 70
rect 834 44 864 70
<< polycont >>
rect 107 283 141 317
rect 652 283 686 317
rect 748 283 782 317
rect 204 192 238 226
rect 844 283 878 317
rect 979 283 1013 317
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
rect 621 593 655 609
rect 621 557 655 559
rect 603 523 655 557
rect 875 597 909 649
rect 121 457 155 473
rect 875 517 909 563
rect 875 467 909 483
rect 1065 427 1099 443
rect 696 393 712 427
rect 746 393 979 427
rect 1013 393 1029 427
rect 35 226 69 393
rect 1065 391 1099 393
rect 107 317 141 333
rect 107 267 141 283
rect 652 317 686 333
rect 652 267 686 283
rect 748 317 782 333
rect 748 267 782 283
rect 844 317 878 333
rect 844 267 878 283
rect 979 317 1013 333
rect 979 267 1013 283
rect 35 202 204 226
rect 69 192 204 202
rect 238 192 254 226
rect 1065 193 1099 357
rect 35 118 69 168
rect 603 141 655 175
rect 696 159 712 193
rect 746 159 979 193
rect 1013 159 1029 193
rect 1065 143 1099 159
rect 621 118 655 141
rect 35 68 69 84
rect 105 84 121 118
rect 155 84 171 118
rect 105 17 171 84
rect 621 68 655 84
rect 859 84 875 118
rect 909 84 925 118
rect 859 17 925 84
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
rect 569 523 603 557
rect 1065 357 1099 391
rect 107 283 141 317
rect 652 283 686 317
rect 979 283 1013 317
rect 569 141 603 175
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
rect 563 557 609 569
rect 563 523 569 557
rect 603 523 609 557
rect 101 317 147 329
rect 101 283 107 317
rect 141 283 147 317
rect 101 230 147 283
rect 563 230 609 523
rect 1059 391 1105 403
rect 646 357 1065 391
rect 1099 357 1105 391
rect 646 317 692 357
rect 1059 345 1105 357
rect 646 283 652 317
rect 686 283 692 317
rect 646 271 692 283
rect 973 317 1019 329
rect 973 283 979 317
rect 1013 283 1019 317
rect 973 230 1019 283
rect 101 200 1019 230
rect 563 175 609 200
rect 563 141 569 175
rect 603 141 609 175
rect 563 129 609 141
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
rlabel locali 844 267 878 333 0 A
port 5 nsew signal input
rlabel locali 748 267 782 333 0 B
port 6 nsew signal input
rlabel locali 652 267 686 283 0 C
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
