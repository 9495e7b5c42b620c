magic
tech sky130A
magscale 1 2
timestamp 1797392969
<< checkpaint >>
rect -1298 -1309 2066 1975
<< nwell >>
rect -38 332 806 704
<< pwell >>
rect 0 0 768 332
<< nmos >>
rect 98 70 128 218
rect 184 70 214 218
rect 270 70 300 218
rect 468 70 498 218
rect 554 70 584 218
rect 640 70 670 218
<< pmos >>
rect 98 368 128 592
rect 184 368 214 592
rect 270 368 300 592
rect 468 368 498 592
rect 554 368 584 592
rect 640 368 670 592
<< ndiff >>
rect 41 161 98 218
rect 41 127 53 161
rect 87 127 98 161
rect 41 70 98 127
rect 128 70 184 218
rect 214 161 270 218
rect 214 127 225 161
rect 259 127 270 161
rect 214 70 270 127
rect 300 161 357 218
rect 300 127 311 161
rect 345 127 357 161
rect 300 70 357 127
rect 411 161 468 218
rect 411 127 423 161
rect 457 127 468 161
rect 411 70 468 127
rect 498 161 554 218
rect 498 127 509 161
rect 543 127 554 161
rect 498 70 554 127
rect 584 70 640 218
rect 670 161 727 218
rect 670 127 681 161
rect 715 127 727 161
rect 670 70 727 127
<< pdiff >>
rect 41 417 98 592
rect 41 383 53 417
rect 87 383 98 417
rect 41 368 98 383
rect 128 567 184 592
rect 128 533 139 567
rect 173 533 184 567
rect 128 368 184 533
rect 214 417 270 592
rect 214 383 225 417
rect 259 383 270 417
rect 214 368 270 383
rect 300 537 357 592
rect 300 503 311 537
rect 345 503 357 537
rect 300 417 357 503
rect 300 383 311 417
rect 345 383 357 417
rect 300 368 357 383
rect 411 537 468 592
rect 411 503 423 537
rect 457 503 468 537
rect 411 417 468 503
rect 411 383 423 417
rect 457 383 468 417
rect 411 368 468 383
rect 498 417 554 592
rect 498 383 509 417
rect 543 383 554 417
rect 498 368 554 383
rect 584 567 640 592
rect 584 533 595 567
rect 629 533 640 567
rect 584 368 640 533
rect 670 417 727 592
rect 670 383 681 417
rect 715 383 727 417
rect 670 368 727 383
<< ndiffc >>
rect 53 127 87 161
rect 225 127 259 161
rect 311 127 345 161
rect 423 127 457 161
rect 509 127 543 161
rect 681 127 715 161
<< pdiffc >>
rect 53 383 87 417
rect 139 533 173 567
rect 225 383 259 417
rect 311 503 345 537
rect 311 383 345 417
rect 423 503 457 537
rect 423 383 457 417
rect 509 383 543 417
rect 595 533 629 567
rect 681 383 715 417
<< poly >>
rect 98 592 128 618
rect 184 592 214 618
rect 270 592 300 618
rect 468 592 498 618
rect 554 592 584 618
rect 640 592 670 618
rect 98 313 128 368
rect 184 313 214 368
rect 270 313 300 368
rect 86 297 140 313
rect 86 263 96 297
rect 130 263 140 297
rect 86 247 140 263
rect 184 297 300 313
rect 184 263 225 297
rect 259 263 300 297
rect 184 247 300 263
rect 98 218 128 247
rect 184 218 214 247
rect 270 218 300 247
rect 468 313 498 368
rect 554 313 584 368
rect 640 313 670 368
rect 468 297 584 313
rect 468 263 509 297
rect 543 263 584 297
rect 468 247 584 263
rect 628 297 682 313
rect 628 263 638 297
rect 672 263 682 297
rect 628 247 682 263
rect 468 218 498 247
rect 554 218 584 247
rect 640 218 670 247
rect 98 44 128 70
rect 184 44 214 70
rect 270 44 300 70
rect 468 44 498 70
rect 554 44 584 70
rect 640 44 670 70
<< polycont >>
rect 96 263 130 297
rect 225 263 259 297
rect 509 263 543 297
rect 638 263 672 297
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 768 683
rect 139 567 173 649
rect 595 567 629 649
rect 139 517 173 533
rect 311 537 345 553
rect 311 417 345 503
rect 28 383 53 417
rect 87 383 225 417
rect 259 383 275 417
rect 28 177 62 383
rect 96 297 130 313
rect 96 247 130 263
rect 225 297 259 313
rect 225 247 259 263
rect 28 161 87 177
rect 28 127 53 161
rect 28 111 87 127
rect 225 161 259 177
rect 225 17 259 127
rect 311 161 345 383
rect 311 111 345 127
rect 423 537 457 553
rect 595 517 629 533
rect 423 417 457 503
rect 493 383 509 417
rect 543 383 681 417
rect 715 383 740 417
rect 423 161 457 383
rect 509 297 543 313
rect 509 247 543 263
rect 638 297 672 313
rect 638 247 672 263
rect 706 177 740 383
rect 423 111 457 127
rect 509 161 543 177
rect 509 17 543 127
rect 681 161 740 177
rect 715 127 740 161
rect 681 111 740 127
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 225 383 259 417
rect 225 263 259 297
rect 509 263 543 297
rect 681 127 715 161
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
<< metal1 >>
rect 0 683 768 715
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 768 683
rect 0 617 768 649
rect 219 417 265 429
rect 219 383 225 417
rect 259 383 265 417
rect 219 368 265 383
rect 219 340 549 368
rect 219 297 265 309
rect 219 263 225 297
rect 259 263 265 297
rect 219 222 265 263
rect 503 297 549 340
rect 503 263 509 297
rect 543 263 549 297
rect 503 251 549 263
rect 219 194 721 222
rect 675 161 721 194
rect 675 127 681 161
rect 715 127 721 161
rect 675 115 721 127
rect 0 17 768 49
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
rect 0 -49 768 -17
<< labels >>
rlabel metal1 0 0 768 49 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 617 768 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 0 0 768 332 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 0 580 768 666 0 VPB
port 4 nsew power bidirectional
rlabel locali 96 247 130 313 0 R1
port 5 nsew signal input
rlabel locali 638 247 672 313 0 R2
port 6 nsew signal input
rlabel locali 423 111 457 537 0 G1
port 7 nsew signal output
rlabel locali 311 111 345 537 0 G2
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 768 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 768 332
string MASKHINTS_PSDM 0 332 768 704
<< end >>
