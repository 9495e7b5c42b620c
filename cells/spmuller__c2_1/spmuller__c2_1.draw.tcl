# spmuller__c2_1 layout generator (own drawing; see the .spice for the circuit)
# Nine gate columns, each one vertical poly shared by the N and P row, one
# diffusion break between columns 7 and 8:
#   column   1    2    3   4    5    6    7   ||   8    9
#   gate     QB   Q    B   B    Q    A    QB  ||   AN   A
#   N row  Q |NI| VGND |KN1| X |N0| VGND |KN3| W |KN2| QB |N1| X |N2| FN || FP |NF| VGND |NA| AN
#   P row  Q |PI| VPWR |KP1| Y |P0| VPWR |KP3| V |KP2| QB |P1| Y |P2| FP || FN |PF| VPWR |PA| AN
# N diffusion is bottom-aligned (y 0.25), P diffusion top-aligned (y 3.08);
# the W 0.42 devices use the part of the strip next to their rail, and where
# the width changes the wide part reaches 0.25 past its own gate and stays
# 0.075 from the narrow device's poly (every such gap 0.325-0.33).
# Middle band, from the bottom:
#   X   li  y 0.755..0.925  (N row top, c2 to c6; passes over the low VGND and QB contacts)
#   L   li  y 1.095..1.265  Q (c0 to columns 2 and 5); AN right of the break
#   pads    y 1.435..1.765  poly contacts of every gate column (B: one pad on the B bar)
#   H   li  y 1.935..2.105  QB (columns 1 and 7); AN right of the break
#   Y   li  y 2.275..2.445  (P row bottom, c2 to c6; passes under the high VPWR and QB contacts)
# met1: QB column at c5 (N contact, H, P contact); A from the column 6 pad
# to the column 9 pad at the pad height; Q from L up to the P contact at c0;
# FP's crossing of FN in the break (FN stays on li).
# Width 11 sites: the N row needs 4.84 um by the rules even without a width
# change (see the .spice header); drawn diffusion 0.135..5.065.
set W [sp::frame spmuller__c2_1 11]
# gate left edges (L 0.15)
set g {0 0.40 0.88 1.355 1.83 2.19 2.67 3.15 4.17 4.65}
proc gx {k} { upvar g g; return [lindex $g $k] }
# diffusion contact x (centres)
set c0 0.26;  set c1 0.715; set c2 1.19;  set c3 1.665; set c5 2.505
set c6 2.985; set c7 3.44;  set c8 4.03;  set c9 4.485; set c10 4.94
# --- N diffusion (bottom y 0.25; W 0.42 strip to 0.67, 0.74 to 0.99, 0.84 to 1.09) ---
sp::rect ndiff 0.135 0.25 3.565 0.67                    ;# strip, columns 1-7
sp::rect ndiff 0.135 0.25 0.80 0.99                     ;# NI
sp::rect ndiff 1.105 0.25 1.755 0.99                    ;# N0
sp::rect ndiff 2.42 0.25 3.565 0.99                     ;# N1, N2
sp::rect ndiff 2.90 0.99 3.565 1.09                     ;# N2 (W 0.84)
sp::rect ndiff 3.905 0.25 5.065 0.67                    ;# strip, columns 8-9
sp::rect ndiff 4.40 0.25 5.065 0.99                     ;# NA
# --- P diffusion (top y 3.08; W 0.42 strip from 2.66, 0.84 from 2.24, 1.12 from 1.96) ---
sp::rect pdiff 0.135 2.66 3.565 3.08                    ;# strip, columns 1-7
sp::rect pdiff 0.135 1.96 0.80 3.08                     ;# PI
sp::rect pdiff 1.105 1.96 1.755 3.08                    ;# P0
sp::rect pdiff 2.42 1.96 3.07 3.08                      ;# P1
sp::rect pdiff 3.905 2.66 5.065 3.08                    ;# strip, columns 8-9
sp::rect pdiff 3.905 2.24 4.57 3.08                     ;# PF (W 0.84)
# --- gates ---
for {set k 1} {$k <= 9} {incr k} {
    sp::rect poly [gx $k] 0.12 [expr {[gx $k]+0.15}] 3.21
}
# poly contacts at y 1.60: columns 1 and 2 centred on their gates, the B pad
# on the bar joining columns 3 and 4, the others reaching right from the left
# edge of their gate (the gate on their left is 0.21 away)
set yp 1.60
proc pc {x} {
    upvar yp yp
    sp::rect poly [expr {$x-0.135}] [expr {$yp-0.165}] [expr {$x+0.135}] [expr {$yp+0.165}]
    sp::cut polycont $x $yp
}
sp::rect poly 1.355 1.435 1.98 1.765                    ;# B bar
set xB 1.665
foreach x [list 0.475 0.955 $xB 2.325 2.805 3.285 4.305 4.785] { pc $x }
# --- diffusion contacts ---
set yn 0.50;  set yn2 0.84        ;# N contacts (low: the W 0.42 strip)
set ypd 2.83; set ypd2 2.49       ;# P contacts (high)
foreach {x y} [list $c0 $yn $c0 $yn2 $c1 0.42 $c2 $yn $c3 0.42 $c5 $yn $c6 $yn $c6 $yn2 \
                    $c7 $yn $c8 $yn $c9 0.42 $c10 $yn $c10 $yn2] {
    sp::cut ndiffc $x $y
}
foreach {x y} [list $c0 $ypd $c0 $ypd2 $c1 $ypd $c2 $ypd $c3 $ypd $c5 $ypd $c6 $ypd \
                    $c7 $ypd $c8 $ypd $c9 $ypd $c10 $ypd] {
    sp::cut pdiffc $x $y
}
# --- li1 ---
proc col {x y1 y2} { sp::rect locali [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2 }
proc hrow {x1 x2 y} { sp::rect locali $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}] }
# rails
foreach x [list $c1 $c3 $c9] { col $x 0 0.585; col $x 2.665 3.33 }
# Q: c0 column (N part up to L), track L to the column 2 and 5 pads, P part at c0
col $c0 0.335 1.265
sp::rect locali 0.175 1.095 2.41 1.265                  ;# L (Q)
col 0.955 1.095 1.765                                   ;# column 2 pad
col 2.325 1.095 1.765                                   ;# column 5 pad
col $c0 2.275 2.995                                     ;# P part
# QB: N and P contacts at c5 (met1 column at x 2.30), H from column 1 to column 7
hrow 2.215 2.67 $yn
hrow 2.215 2.67 $ypd
sp::rect locali 0.39 1.935 3.37 2.105                   ;# H (QB)
col 0.475 1.435 2.105                                   ;# column 1 pad
col 3.285 1.435 2.105                                   ;# column 7 pad
# X (N row top) and Y (P row bottom)
sp::rect locali 1.105 0.755 3.15 0.925                  ;# X
col $c2 0.335 0.925
col $c6 0.335 0.925
sp::rect locali 1.105 2.275 3.07 2.445                  ;# Y
col $c2 2.275 2.995
col $c6 2.275 2.995
# B pad, A pads (column 6, column 9)
hrow [expr {$xB-0.165}] [expr {$xB+0.165}] $yp
hrow 2.64 2.97 $yp
hrow 4.62 4.95 $yp
# AN: c10 column, L and H to the column 8 pad
col $c10 0.335 1.265
col $c10 1.935 2.995
sp::rect locali 4.22 1.095 5.025 1.265                  ;# L (AN)
sp::rect locali 4.22 1.935 5.025 2.105                  ;# H (AN)
col 4.305 1.095 2.105                                   ;# column 8 pad
# FN: N c7 -> li column x 3.625 -> y 2.445 -> P c8 (all li)
hrow 3.275 3.71 $yn
sp::rect locali 3.54 0.415 3.71 2.53
sp::rect locali 3.54 2.36 4.115 2.53
sp::rect locali 3.945 2.36 4.115 2.915
col $c8 2.36 2.995
# FP: N c8 -> li column x 3.965 up to y 2.085, met1 over FN to P c7
col $c8 0.335 0.665
sp::rect locali 3.88 0.415 4.05 2.085
hrow 3.275 3.605 $ypd
# --- met1 ---
# QB column at x 2.30
sp::cut mcon 2.30 $yn
sp::cut mcon 2.30 2.02
sp::cut mcon 2.30 $ypd
sp::rect metal1 2.155 0.385 2.445 0.615
sp::rect metal1 2.155 2.715 2.445 2.945
sp::rect metal1 2.23 0.385 2.37 2.945
sp::rect metal1 2.185 1.875 2.415 2.165
# A: column 6 pad to column 9 pad
sp::cut mcon 2.805 $yp
sp::cut mcon 4.785 $yp
sp::rect metal1 2.66 1.485 2.95 1.715
sp::rect metal1 4.64 1.485 4.93 1.715
sp::rect metal1 2.805 1.53 4.785 1.67
# Q: L (c0) up to the P contact
sp::cut mcon $c0 1.18
sp::cut mcon $c0 2.45
sp::rect metal1 0.145 1.035 0.375 2.595
# FP: li column top (3.965, 2.0) to P c7
sp::cut mcon 3.965 2.0
sp::cut mcon $c7 $ypd
sp::rect metal1 3.85 1.855 4.08 2.945
sp::rect metal1 3.295 2.715 4.08 2.945
# --- signal pins (li1) ---
sp::pin A locali 2.64 1.515 2.97 1.685 input signal 5
sp::pin B locali [expr {$xB-0.165}] 1.515 [expr {$xB+0.165}] 1.685 input signal 6
sp::pin Q locali 0.175 2.275 0.345 2.995 output signal 7
sp::finish spmuller__c2_1
