magic
tech sky130A
magscale 1 2
timestamp 1797390189
<< checkpaint >>
rect -1298 -1309 2546 1975
<< nwell >>
rect -38 332 1286 704
<< pwell >>
rect 0 0 1248 332
<< nmos >>
rect 80 51 110 199
rect 193 51 223 199
rect 289 51 319 199
rect 385 51 415 199
rect 481 51 511 199
rect 578 51 978 135
rect 1138 51 1168 135
<< pmos >>
rect 80 368 110 618
rect 193 368 223 618
rect 289 368 319 618
rect 385 368 415 618
rect 481 368 511 618
rect 578 534 608 618
rect 768 368 798 452
<< ndiff >>
rect 27 177 80 199
rect 27 143 35 177
rect 69 143 80 177
rect 27 107 80 143
rect 27 73 35 107
rect 69 73 80 107
rect 27 51 80 73
rect 110 107 193 199
rect 110 73 143 107
rect 177 73 193 107
rect 110 51 193 73
rect 223 117 289 199
rect 223 83 239 117
rect 273 83 289 117
rect 223 51 289 83
rect 319 191 385 199
rect 319 157 335 191
rect 369 157 385 191
rect 319 51 385 157
rect 415 117 481 199
rect 415 83 431 117
rect 465 83 481 117
rect 415 51 481 83
rect 511 135 561 199
rect 511 107 578 135
rect 511 73 527 107
rect 561 73 578 107
rect 511 51 578 73
rect 978 110 1031 135
rect 978 76 989 110
rect 1023 76 1031 110
rect 978 51 1031 76
rect 1085 117 1138 135
rect 1085 83 1093 117
rect 1127 83 1138 117
rect 1085 51 1138 83
rect 1168 110 1221 135
rect 1168 76 1179 110
rect 1213 76 1221 110
rect 1168 51 1221 76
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
rect 110 592 193 618
rect 110 558 143 592
rect 177 558 193 592
rect 110 512 193 558
rect 110 478 143 512
rect 177 478 193 512
rect 110 368 193 478
rect 223 494 289 618
rect 223 460 239 494
rect 273 460 289 494
rect 223 368 289 460
rect 319 368 385 618
rect 415 368 481 618
rect 511 577 578 618
rect 511 543 527 577
rect 561 543 578 577
rect 511 534 578 543
rect 608 592 661 618
rect 608 558 619 592
rect 653 558 661 592
rect 608 534 661 558
rect 511 368 561 534
rect 715 427 768 452
rect 715 393 723 427
rect 757 393 768 427
rect 715 368 768 393
rect 798 427 851 452
rect 798 393 809 427
rect 843 393 851 427
rect 798 368 851 393
<< ndiffc >>
rect 35 143 69 177
rect 35 73 69 107
rect 143 73 177 107
rect 239 83 273 117
rect 335 157 369 191
rect 431 83 465 117
rect 527 73 561 107
rect 989 76 1023 110
rect 1093 83 1127 117
rect 1179 76 1213 110
<< pdiffc >>
rect 35 553 69 587
rect 35 473 69 507
rect 35 393 69 427
rect 143 558 177 592
rect 143 478 177 512
rect 239 460 273 494
rect 527 543 561 577
rect 619 558 653 592
rect 723 393 757 427
rect 809 393 843 427
<< poly >>
rect 80 618 110 644
rect 193 618 223 644
rect 289 618 319 644
rect 385 618 415 644
rect 481 618 511 644
rect 578 618 608 644
rect 80 333 110 368
rect 193 333 223 368
rect 289 333 319 368
rect 385 333 415 368
rect 481 333 511 368
rect 578 333 608 534
rect 768 452 798 478
rect 768 333 798 368
rect 80 317 151 333
rect 80 283 107 317
rect 141 283 151 317
rect 80 267 151 283
rect 193 317 247 333
rect 193 283 203 317
rect 237 283 247 317
rect 193 267 247 283
rect 289 317 343 333
rect 289 283 299 317
rect 333 283 343 317
rect 289 267 343 283
rect 385 317 439 333
rect 385 283 395 317
rect 429 283 439 317
rect 385 267 439 283
rect 481 317 535 333
rect 481 283 491 317
rect 525 283 535 317
rect 481 267 535 283
rect 578 317 633 333
rect 578 283 589 317
rect 623 283 633 317
rect 578 267 633 283
rect 731 317 798 333
rect 731 283 741 317
rect 775 300 798 317
rect 1101 317 1155 333
rect 775 283 785 300
rect 731 267 785 283
rect 1101 283 1111 317
rect 1145 300 1155 317
rect 1145 283 1168 300
rect 1101 267 1168 283
rect 80 199 110 267
rect 193 199 223 267
rect 289 199 319 267
rect 385 199 415 267
rect 481 199 511 267
rect 578 161 608 267
rect 578 135 978 161
rect 1138 135 1168 267
rect 80 25 110 51
rect 193 25 223 51
rect 289 25 319 51
rect 385 25 415 51
rect 481 25 511 51
rect 578 25 978 51
rect 1138 25 1168 51
<< polycont >>
rect 107 283 141 317
rect 203 283 237 317
rect 299 283 333 317
rect 395 283 429 317
rect 491 283 525 317
rect 589 283 623 317
rect 741 283 775 317
rect 1111 283 1145 317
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
rect 1217 649 1248 683
rect 35 587 69 603
rect 35 507 69 553
rect 35 427 69 473
rect 143 592 177 649
rect 619 592 653 649
rect 143 512 177 558
rect 511 543 527 577
rect 561 543 577 577
rect 619 542 653 558
rect 143 462 177 478
rect 223 460 239 494
rect 273 460 757 494
rect 723 427 757 460
rect 69 393 623 401
rect 35 367 623 393
rect 723 377 757 393
rect 809 427 843 443
rect 35 177 69 367
rect 107 317 141 333
rect 107 267 141 283
rect 203 317 237 333
rect 203 267 237 283
rect 299 317 333 333
rect 299 267 333 283
rect 395 317 429 333
rect 395 267 429 283
rect 491 317 525 333
rect 491 267 525 283
rect 589 317 623 367
rect 589 267 623 283
rect 741 317 775 333
rect 741 267 775 283
rect 35 107 69 143
rect 335 191 369 207
rect 335 141 369 157
rect 35 57 69 73
rect 143 107 177 123
rect 143 17 177 73
rect 239 117 273 133
rect 239 67 273 83
rect 431 117 465 133
rect 431 67 465 83
rect 527 107 561 123
rect 527 17 561 73
rect 809 17 843 393
rect 1111 317 1145 333
rect 989 283 1111 317
rect 989 110 1023 283
rect 1111 267 1145 283
rect 989 60 1023 76
rect 1093 117 1127 133
rect 1093 67 1127 83
rect 1179 110 1213 649
rect 1179 60 1213 76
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
rect 1217 -17 1248 17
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
rect 527 543 561 577
rect 107 283 141 317
rect 741 283 775 317
rect 335 157 369 191
rect 239 83 273 117
rect 431 83 465 117
rect 1111 283 1145 317
rect 1093 83 1127 117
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
<< metal1 >>
rect 0 683 1248 715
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
rect 1217 649 1248 683
rect 0 617 1248 649
rect 521 577 567 589
rect 521 543 527 577
rect 561 543 567 577
rect 521 531 567 543
rect 101 317 147 329
rect 101 283 107 317
rect 141 283 147 317
rect 101 264 147 283
rect 530 264 558 531
rect 735 317 781 329
rect 735 283 741 317
rect 775 283 781 317
rect 735 264 781 283
rect 1105 317 1151 329
rect 1105 283 1111 317
rect 1145 283 1151 317
rect 1105 264 1151 283
rect 101 236 1151 264
rect 338 203 366 236
rect 329 191 375 203
rect 329 157 335 191
rect 369 157 375 191
rect 329 145 375 157
rect 227 117 285 123
rect 227 83 239 117
rect 273 114 285 117
rect 419 117 477 123
rect 419 114 431 117
rect 273 86 431 114
rect 273 83 285 86
rect 227 77 285 83
rect 419 83 431 86
rect 465 114 477 117
rect 1081 117 1139 123
rect 1081 114 1093 117
rect 465 86 1093 114
rect 465 83 477 86
rect 419 77 477 83
rect 1081 83 1093 86
rect 1127 83 1139 117
rect 1081 77 1139 83
rect 0 17 1248 49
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
rect 1217 -17 1248 17
rect 0 -49 1248 -17
<< labels >>
rlabel metal1 0 0 1248 49 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 617 1248 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 0 0 1248 332 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 0 580 1248 666 0 VPB
port 4 nsew power bidirectional
rlabel locali 203 267 237 333 0 T1
port 5 nsew signal input
rlabel locali 299 267 333 333 0 T0
port 6 nsew signal input
rlabel locali 395 267 429 333 0 F0
port 7 nsew signal input
rlabel locali 491 267 525 333 0 F1
port 8 nsew signal input
rlabel locali 35 410 69 587 0 D
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1248 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1248 332
string MASKHINTS_PSDM 0 332 1248 704
string MASKHINTS_NPC 0 246 1248 346
<< end >>
