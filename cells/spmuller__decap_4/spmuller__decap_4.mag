magic
tech sky130A
magscale 1 2
timestamp 1797386633
<< checkpaint >>
rect -1298 -1309 1682 1975
<< nwell >>
rect -38 332 422 704
<< pwell >>
rect 0 0 384 332
<< nmos >>
rect 112 70 272 160
<< pmos >>
rect 112 400 272 592
<< ndiff >>
rect 55 132 112 160
rect 55 98 67 132
rect 101 98 112 132
rect 55 70 112 98
rect 272 132 329 160
rect 272 98 283 132
rect 317 98 329 132
rect 272 70 329 98
<< pdiff >>
rect 55 581 112 592
rect 55 547 67 581
rect 101 547 112 581
rect 55 513 112 547
rect 55 479 67 513
rect 101 479 112 513
rect 55 400 112 479
rect 272 581 329 592
rect 272 547 283 581
rect 317 547 329 581
rect 272 513 329 547
rect 272 479 283 513
rect 317 479 329 513
rect 272 400 329 479
<< ndiffc >>
rect 67 98 101 132
rect 283 98 317 132
<< pdiffc >>
rect 67 547 101 581
rect 67 479 101 513
rect 283 547 317 581
rect 283 479 317 513
<< poly >>
rect 112 592 272 618
rect 112 374 272 400
rect 218 329 272 374
rect 218 295 228 329
rect 262 295 272 329
rect 218 279 272 295
rect 112 254 166 270
rect 112 220 122 254
rect 156 220 166 254
rect 112 186 166 220
rect 112 160 272 186
rect 112 44 272 70
<< polycont >>
rect 228 295 262 329
rect 122 220 156 254
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 384 683
rect 67 581 156 649
rect 101 547 156 581
rect 67 513 156 547
rect 101 479 156 513
rect 67 460 156 479
rect 283 581 317 649
rect 283 513 317 547
rect 283 460 317 479
rect 122 254 156 460
rect 122 204 156 220
rect 228 329 262 345
rect 228 148 262 295
rect 67 132 101 148
rect 67 17 101 98
rect 228 132 317 148
rect 228 98 283 132
rect 228 17 317 98
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
<< metal1 >>
rect 0 683 384 715
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 384 683
rect 0 617 384 649
rect 0 17 384 49
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
rect 0 -49 384 -17
<< labels >>
rlabel metal1 0 0 384 49 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 617 384 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 0 0 384 332 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 0 580 384 666 0 VPB
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 666
string LEFclass CORE SPACER
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 384 332
string MASKHINTS_PSDM 0 332 384 704
<< end >>
