magic
tech sky130A
magscale 1 2
timestamp 1797386635
<< checkpaint >>
rect -1298 -1309 1394 1975
<< nwell >>
rect -38 332 134 704
<< pwell >>
rect 0 0 96 332
<< psubdiff >>
rect 31 127 65 170
rect 31 50 65 93
<< nsubdiff >>
rect 31 567 65 610
rect 31 490 65 533
<< psubdiffcont >>
rect 31 93 65 127
<< nsubdiffcont >>
rect 31 533 65 567
<< locali >>
rect 0 649 31 683
rect 65 649 96 683
rect 31 567 65 649
rect 31 516 65 533
rect 31 127 65 144
rect 31 17 65 93
rect 0 -17 31 17
rect 65 -17 96 17
<< viali >>
rect 31 649 65 683
rect 31 -17 65 17
<< metal1 >>
rect 0 683 96 715
rect 0 649 31 683
rect 65 649 96 683
rect 0 617 96 649
rect 0 17 96 49
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 -49 96 -17
<< labels >>
rlabel metal1 0 0 96 49 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 617 96 666 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE WELLTAP
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 -38 96 196
string MASKHINTS_NSDM 0 464 96 704
<< end >>
