magic
tech sky130A
magscale 1 2
timestamp 1797497791
<< checkpaint >>
rect -1298 -1309 2546 1975
<< nwell >>
rect -38 332 1286 704
<< pwell >>
rect 0 0 1248 332
<< nmos >>
rect 80 50 110 198
rect 270 50 300 250
rect 365 50 395 134
rect 460 50 490 198
rect 555 50 585 134
rect 627 50 657 134
rect 723 50 753 198
rect 819 50 849 250
rect 1023 50 1053 134
rect 1119 50 1149 198
<< pmos >>
rect 80 392 110 616
rect 270 416 300 616
rect 365 532 395 616
rect 460 392 490 616
rect 555 532 585 616
rect 627 532 657 616
rect 723 392 753 616
rect 819 532 849 616
rect 1023 416 1053 616
rect 1119 532 1149 616
<< ndiff >>
rect 220 198 270 250
rect 27 185 80 198
rect 27 151 35 185
rect 69 151 80 185
rect 27 117 80 151
rect 27 83 35 117
rect 69 83 80 117
rect 27 50 80 83
rect 110 185 270 198
rect 110 151 121 185
rect 155 151 225 185
rect 259 151 270 185
rect 110 117 270 151
rect 110 83 121 117
rect 155 83 225 117
rect 259 83 270 117
rect 110 50 270 83
rect 300 134 350 250
rect 410 134 460 198
rect 300 117 365 134
rect 300 83 316 117
rect 350 83 365 117
rect 300 50 365 83
rect 395 117 460 134
rect 395 83 410 117
rect 444 83 460 117
rect 395 50 460 83
rect 490 134 540 198
rect 769 198 819 250
rect 673 134 723 198
rect 490 117 555 134
rect 490 83 505 117
rect 539 83 555 117
rect 490 50 555 83
rect 585 50 627 134
rect 657 117 723 134
rect 657 83 673 117
rect 707 83 723 117
rect 657 50 723 83
rect 753 185 819 198
rect 753 151 769 185
rect 803 151 819 185
rect 753 117 819 151
rect 753 83 769 117
rect 803 83 819 117
rect 753 50 819 83
rect 849 117 902 250
rect 1069 134 1119 198
rect 849 83 860 117
rect 894 83 902 117
rect 849 50 902 83
rect 970 117 1023 134
rect 970 83 978 117
rect 1012 83 1023 117
rect 970 50 1023 83
rect 1053 101 1119 134
rect 1053 67 1069 101
rect 1103 67 1119 101
rect 1053 50 1119 67
rect 1149 185 1202 198
rect 1149 151 1160 185
rect 1194 151 1202 185
rect 1149 117 1202 151
rect 1149 83 1160 117
rect 1194 83 1202 117
rect 1149 50 1202 83
<< pdiff >>
rect 27 583 80 616
rect 27 549 35 583
rect 69 549 80 583
rect 27 515 80 549
rect 27 481 35 515
rect 69 481 80 515
rect 27 392 80 481
rect 110 583 163 616
rect 110 549 121 583
rect 155 549 163 583
rect 110 392 163 549
rect 217 583 270 616
rect 217 549 225 583
rect 259 549 270 583
rect 217 487 270 549
rect 217 453 225 487
rect 259 453 270 487
rect 217 416 270 453
rect 300 583 365 616
rect 300 549 316 583
rect 350 549 365 583
rect 300 532 365 549
rect 395 583 460 616
rect 395 549 410 583
rect 444 549 460 583
rect 395 532 460 549
rect 300 416 350 532
rect 410 392 460 532
rect 490 583 555 616
rect 490 549 505 583
rect 539 549 555 583
rect 490 532 555 549
rect 585 532 627 616
rect 657 583 723 616
rect 657 549 673 583
rect 707 549 723 583
rect 657 532 723 549
rect 490 392 540 532
rect 673 392 723 532
rect 753 583 819 616
rect 753 549 769 583
rect 803 549 819 583
rect 753 532 819 549
rect 849 583 902 616
rect 849 549 860 583
rect 894 549 902 583
rect 849 532 902 549
rect 970 583 1023 616
rect 970 549 978 583
rect 1012 549 1023 583
rect 753 392 803 532
rect 970 416 1023 549
rect 1053 583 1119 616
rect 1053 549 1069 583
rect 1103 549 1119 583
rect 1053 532 1119 549
rect 1149 583 1202 616
rect 1149 549 1160 583
rect 1194 549 1202 583
rect 1149 532 1202 549
rect 1053 416 1103 532
<< ndiffc >>
rect 35 151 69 185
rect 35 83 69 117
rect 121 151 155 185
rect 225 151 259 185
rect 121 83 155 117
rect 225 83 259 117
rect 316 83 350 117
rect 410 83 444 117
rect 505 83 539 117
rect 673 83 707 117
rect 769 151 803 185
rect 769 83 803 117
rect 860 83 894 117
rect 978 83 1012 117
rect 1069 67 1103 101
rect 1160 151 1194 185
rect 1160 83 1194 117
<< pdiffc >>
rect 35 549 69 583
rect 35 481 69 515
rect 121 549 155 583
rect 225 549 259 583
rect 225 453 259 487
rect 316 549 350 583
rect 410 549 444 583
rect 505 549 539 583
rect 673 549 707 583
rect 769 549 803 583
rect 860 549 894 583
rect 978 549 1012 583
rect 1069 549 1103 583
rect 1160 549 1194 583
<< poly >>
rect 80 616 110 642
rect 270 616 300 642
rect 365 616 395 642
rect 460 616 490 642
rect 555 616 585 642
rect 627 616 657 642
rect 723 616 753 642
rect 819 616 849 642
rect 1023 616 1053 642
rect 1119 616 1149 642
rect 80 353 110 392
rect 270 353 300 416
rect 365 353 395 532
rect 460 353 490 392
rect 555 353 585 532
rect 68 337 122 353
rect 68 303 78 337
rect 112 303 122 337
rect 68 287 122 303
rect 255 337 309 353
rect 255 303 265 337
rect 299 303 309 337
rect 255 287 309 303
rect 353 337 407 353
rect 353 303 363 337
rect 397 303 407 337
rect 353 287 407 303
rect 460 337 585 353
rect 460 303 505 337
rect 539 303 585 337
rect 460 287 585 303
rect 80 198 110 287
rect 270 250 300 287
rect 365 134 395 287
rect 460 198 490 287
rect 555 134 585 287
rect 627 353 657 532
rect 723 353 753 392
rect 819 353 849 532
rect 1023 353 1053 416
rect 1119 353 1149 532
rect 627 337 681 353
rect 627 303 637 337
rect 671 303 681 337
rect 627 287 681 303
rect 723 337 777 353
rect 723 303 733 337
rect 767 303 777 337
rect 723 287 777 303
rect 819 337 873 353
rect 819 303 829 337
rect 863 303 873 337
rect 819 287 873 303
rect 1023 337 1077 353
rect 1023 303 1033 337
rect 1067 303 1077 337
rect 1023 287 1077 303
rect 1119 337 1173 353
rect 1119 303 1129 337
rect 1163 303 1173 337
rect 1119 287 1173 303
rect 627 134 657 287
rect 723 198 753 287
rect 819 250 849 287
rect 1023 134 1053 287
rect 1119 198 1149 287
rect 80 24 110 50
rect 270 24 300 50
rect 365 24 395 50
rect 460 24 490 50
rect 555 24 585 50
rect 627 24 657 50
rect 723 24 753 50
rect 819 24 849 50
rect 1023 24 1053 50
rect 1119 24 1149 50
<< polycont >>
rect 78 303 112 337
rect 265 303 299 337
rect 363 303 397 337
rect 505 303 539 337
rect 637 303 671 337
rect 733 303 767 337
rect 829 303 863 337
rect 1033 303 1067 337
rect 1129 303 1163 337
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
rect 35 583 69 599
rect 35 515 69 549
rect 121 583 155 649
rect 121 533 155 549
rect 225 583 259 599
rect 35 455 69 473
rect 225 487 259 549
rect 316 583 350 649
rect 316 533 350 549
rect 410 583 444 599
rect 410 489 444 549
rect 505 583 539 649
rect 769 583 803 599
rect 978 583 1012 599
rect 666 549 673 583
rect 707 549 723 583
rect 844 549 860 583
rect 894 549 910 583
rect 505 533 539 549
rect 769 489 803 549
rect 978 506 1012 549
rect 1069 583 1103 649
rect 1069 533 1103 549
rect 1160 583 1194 599
rect 410 455 803 489
rect 897 472 1012 506
rect 225 421 259 453
rect 78 387 632 421
rect 666 387 863 421
rect 78 337 112 387
rect 78 287 112 303
rect 265 337 299 353
rect 265 287 299 303
rect 363 337 397 353
rect 637 337 671 353
rect 829 337 863 387
rect 489 303 505 337
rect 539 303 555 337
rect 717 303 733 337
rect 767 303 783 337
rect 363 253 397 303
rect 637 253 671 303
rect 829 287 863 303
rect 69 219 671 253
rect 35 185 69 219
rect 35 117 69 151
rect 35 67 69 83
rect 105 151 121 185
rect 155 151 225 185
rect 259 151 275 185
rect 105 117 275 151
rect 410 151 769 185
rect 803 151 819 185
rect 105 83 121 117
rect 155 83 225 117
rect 259 83 275 117
rect 105 17 275 83
rect 316 117 350 133
rect 316 67 350 83
rect 410 117 444 151
rect 769 117 803 151
rect 897 117 931 472
rect 1160 421 1194 549
rect 489 83 505 117
rect 539 83 555 117
rect 666 83 673 117
rect 707 83 723 117
rect 844 83 860 117
rect 894 83 931 117
rect 965 133 999 383
rect 1033 387 1194 421
rect 1033 337 1067 387
rect 1113 303 1129 337
rect 1163 303 1179 337
rect 1033 253 1067 303
rect 1033 219 1194 253
rect 1160 185 1194 219
rect 965 117 1012 133
rect 1160 117 1194 151
rect 965 83 978 117
rect 410 67 444 83
rect 769 67 803 83
rect 978 67 1012 83
rect 1069 101 1103 117
rect 1160 67 1194 83
rect 1069 17 1103 67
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
rect 35 481 69 507
rect 35 473 69 481
rect 632 549 666 583
rect 860 549 894 583
rect 632 387 666 421
rect 733 303 767 337
rect 35 219 69 253
rect 316 83 350 117
rect 505 83 539 117
rect 632 83 666 117
rect 965 383 999 417
rect 1129 303 1163 337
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
rect 620 583 678 589
rect 620 549 632 583
rect 666 549 678 583
rect 620 543 678 549
rect 848 583 1005 589
rect 848 549 860 583
rect 894 549 1005 583
rect 848 543 1005 549
rect 29 507 75 519
rect 29 473 35 507
rect 69 473 75 507
rect 29 253 75 473
rect 635 433 663 543
rect 626 421 672 433
rect 626 387 632 421
rect 666 387 672 421
rect 626 375 672 387
rect 959 417 1005 543
rect 959 383 965 417
rect 999 383 1005 417
rect 29 219 35 253
rect 69 219 75 253
rect 29 207 75 219
rect 635 123 663 375
rect 959 371 1005 383
rect 721 337 779 343
rect 721 303 733 337
rect 767 334 779 337
rect 1117 337 1175 343
rect 1117 334 1129 337
rect 767 306 1129 334
rect 767 303 779 306
rect 721 297 779 303
rect 1117 303 1129 306
rect 1163 303 1175 337
rect 1117 297 1175 303
rect 304 117 551 123
rect 304 83 316 117
rect 350 83 505 117
rect 539 83 551 117
rect 304 77 551 83
rect 620 117 678 123
rect 620 83 632 117
rect 666 83 678 117
rect 620 77 678 83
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
rlabel locali 717 303 733 337 0 A
port 5 nsew signal input
rlabel locali 489 303 555 337 0 B
port 6 nsew signal input
rlabel locali 265 287 299 353 0 RESET_B
port 7 nsew signal input
rlabel locali 35 455 69 473 0 Q
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1248 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1248 332
string MASKHINTS_PSDM 0 332 1248 704
<< end >>
