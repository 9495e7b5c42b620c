# spmuller__c2r_1 layout generator (own drawing; see the .spice for the circuit)
# Ten gate columns, each one vertical poly shared by the N and P row; the
# P row breaks between columns 1 and 2 (PR ends on QB), both rows between
# columns 8 and 9:
#   column   1   |  2    3    4   5    6    7    8   ||   9    10
#   gate     QB  | RB    Q    B   B    Q    A    QB  ||   AN   A
#   N row  Q |NI| VGND |NR| Z |KN1| X |N0| Z |KN3| W |KN2| QB |N1| X |N2| FN || FP |NF| VGND |NA| AN
#   P row  Q |PI| VPWR || QB |PR| VPWR |KP1| Y |P0| VPWR |KP3| V |KP2| QB |P1| Y |P2| FP || FN |PF| VPWR |PA| AN
# (RB = RESET_B.)  The N row runs on through the P row's break (VGND).
# Columns 3 to 10 are c2_1's columns 2 to 9 moved right by 0.945, with Z in
# place of VGND in the main trail; N2 and PF are W 1.00 here (0.84 there).
# N diffusion is bottom-aligned (y 0.25), P diffusion top-aligned (y 3.08);
# the W 0.42 devices use the part of the strip next to their rail, and where
# the width changes the wide part reaches 0.25 past its own gate and stays
# 0.075 from the narrow device's poly (every such gap 0.325-0.33).
# Middle band, from the bottom:
#   X   li  y 0.755..0.925  (N row top, c2 to c6; passes over the low Z and QB contacts)
#   L   li  y 1.095..1.265  Q (c0 to columns 3 and 6); AN right of the break
#   pads    y 1.435..1.765  poly contacts of every gate column (B: one pad on the B bar)
#   H   li  y 1.935..2.105  QB (columns 1 and 8, PR's QB contact); AN right of the break
#   Y   li  y 2.275..2.445  (P row bottom, c2 to c6; passes under the high VPWR and QB contacts)
# met1: Z strap low in the N row (y 0.385..0.615, cZ to c3, over X at c2);
# QB column at x 3.245 (N contact, H, P contact); A from the column 7 pad
# to the column 10 pad at the pad height; Q from L up to the P contact at
# c0; FP's crossing of FN in the break (FN stays on li).
# Width 13 sites (6.24 um): any one-row order of the P devices needs at
# least 5.79 um by the rules, over the 5.76 of 12 sites, and this order
# 6.06 um (see the .spice header); drawn diffusion 0.135..6.01.
set W [sp::frame spmuller__c2r_1 13]
# gate left edges (L 0.15), columns 1..10
set g {0 0.40 1.35 1.825 2.30 2.775 3.135 3.615 4.095 5.115 5.595}
proc gx {k} { upvar g g; return [lindex $g $k] }
# diffusion contact x (centres)
set c0 0.26;   set cV 0.69;   set cR 1.21;   set cZ 1.6625
set c2 2.135;  set c3 2.61;   set c5 3.45;   set c6 3.93
set c7 4.385;  set c8 4.975;  set c9 5.43;   set c10 5.885
# --- N diffusion (bottom y 0.25; W 0.42 strip to 0.67, 0.74 to 0.99, 1.00 to 1.25) ---
sp::rect ndiff 0.135 0.25 1.10 0.99                     ;# NI, VGND
sp::rect ndiff 1.10 0.25 1.75 1.25                      ;# NR (W 1.00)
sp::rect ndiff 1.10 0.25 4.51 0.67                      ;# strip, columns 2-8
sp::rect ndiff 2.05 0.25 2.70 0.99                      ;# N0
sp::rect ndiff 3.365 0.25 4.51 0.99                     ;# N1, N2
sp::rect ndiff 3.845 0.99 4.51 1.25                     ;# N2 (W 1.00)
sp::rect ndiff 4.85 0.25 6.01 0.67                      ;# strip, columns 9-10
sp::rect ndiff 5.345 0.25 6.01 0.99                     ;# NA
# --- P diffusion (top y 3.08; W 0.42 strip from 2.66, 1.00 from 2.08, 1.12 from 1.96) ---
sp::rect pdiff 0.135 1.96 0.815 3.08                    ;# PI (ends: P row break)
sp::rect pdiff 1.085 2.08 1.75 3.08                     ;# PR (W 1.00)
sp::rect pdiff 1.085 2.66 4.51 3.08                     ;# strip, columns 2-8
sp::rect pdiff 2.05 1.96 2.70 3.08                      ;# P0
sp::rect pdiff 3.365 1.96 4.015 3.08                    ;# P1
sp::rect pdiff 4.85 2.66 6.01 3.08                      ;# strip, columns 9-10
sp::rect pdiff 4.85 2.08 5.515 3.08                     ;# PF (W 1.00)
# --- gates ---
for {set k 1} {$k <= 10} {incr k} {
    sp::rect poly [gx $k] 0.12 [expr {[gx $k]+0.15}] 3.21
}
# poly contacts at y 1.60: columns 1 and 3 centred on their gates, column 2
# 0.015 left of centre (0.22 from column 3's pad), the B pad on the bar
# joining columns 4 and 5, the others reaching right from the left edge of
# their gate (the gate on their left is 0.21 away)
set yp 1.60
proc pc {x} {
    upvar yp yp
    sp::rect poly [expr {$x-0.135}] [expr {$yp-0.165}] [expr {$x+0.135}] [expr {$yp+0.165}]
    sp::cut polycont $x $yp
}
sp::rect poly 2.30 1.435 2.925 1.765                    ;# B bar
set xB 2.61
set xR 1.41
foreach x [list 0.475 $xR 1.90 $xB 3.27 3.75 4.23 5.25 5.73] { pc $x }
# --- diffusion contacts ---
set yn 0.50;  set yn2 0.84        ;# N contacts (low: the W 0.42 strip)
set ypd 2.83; set ypd2 2.49       ;# P contacts (high)
foreach {x y} [list $c0 $yn $c0 $yn2 $cV $yn $cV $yn2 $cR $yn $cR $yn2 $cZ $yn \
                    $c2 $yn $c3 $yn $c5 $yn $c6 $yn $c6 $yn2 \
                    $c7 $yn $c8 $yn $c9 0.42 $c10 $yn $c10 $yn2] {
    sp::cut ndiffc $x $y
}
foreach {x y} [list $c0 $ypd $c0 $ypd2 $cV $ypd $cR $ypd $cR 2.35 $cZ $ypd \
                    $c2 $ypd $c3 $ypd $c5 $ypd $c6 $ypd \
                    $c7 $ypd $c8 $ypd $c9 $ypd $c10 $ypd] {
    sp::cut pdiffc $x $y
}
# --- li1 ---
proc col {x y1 y2} { sp::rect locali [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2 }
proc hrow {x1 x2 y} { sp::rect locali $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}] }
# rails: VGND at cV, cR (NI, NR) and c9; VPWR at cV (PI), cZ, c3 and c9
sp::rect locali 0.525 0 1.375 0.925                     ;# VGND (NI, NR): encloses cV, cR by 0.08 sideways
col $c9 0 0.585
foreach x [list $cV $cZ $c3 $c9] { col $x 2.665 3.33 }
# Q: c0 column (N part up to L), track L to the column 3 and 6 pads, P part at c0
col $c0 0.335 1.265
sp::rect locali 0.175 1.095 3.355 1.265                 ;# L (Q)
col 1.90 1.095 1.765                                    ;# column 3 pad
col 3.27 1.095 1.765                                    ;# column 6 pad
col $c0 2.275 2.995                                     ;# P part
# QB: N and P contacts at c5 (met1 column at x 3.245), H from column 1 to
# column 8, PR's QB contacts at cR
hrow 3.16 3.615 $yn
hrow 3.16 3.615 $ypd
sp::rect locali 0.39 1.935 4.315 2.105                  ;# H (QB)
col 0.475 1.435 2.105                                   ;# column 1 pad
col 4.23 1.435 2.105                                    ;# column 8 pad
col $cR 1.935 2.995                                     ;# PR (QB)
# Z: low contacts at cZ and c3, joined on met1
sp::lipad $cZ $yn v                                      ;# vertical: 0.2025 from the VGND li
hrow [expr {$c3-0.165}] [expr {$c3+0.165}] $yn
# X (N row top) and Y (P row bottom)
sp::rect locali 2.05 0.755 4.095 0.925                  ;# X
col $c2 0.335 0.925
col $c6 0.335 0.925
sp::rect locali 2.05 2.275 4.015 2.445                  ;# Y
col $c2 2.275 2.995
col $c6 2.275 2.995
# RESET_B pad, B pad, A pads (column 7, column 10)
col $xR 1.435 1.765
hrow [expr {$xB-0.165}] [expr {$xB+0.165}] $yp
hrow 3.585 3.915 $yp
hrow 5.565 5.895 $yp
# AN: c10 column, L and H to the column 9 pad
col $c10 0.335 1.265
col $c10 1.935 2.995
sp::rect locali 5.165 1.095 5.97 1.265                  ;# L (AN)
sp::rect locali 5.165 1.935 5.97 2.105                  ;# H (AN)
col 5.25 1.095 2.105                                    ;# column 9 pad
# FN: N c7 -> li column x 4.57 -> y 2.445 -> P c8 (all li)
hrow 4.22 4.655 $yn
sp::rect locali 4.485 0.415 4.655 2.53
sp::rect locali 4.485 2.36 5.06 2.53
sp::rect locali 4.89 2.36 5.06 2.915
col $c8 2.36 2.995
# FP: N c8 -> li column x 4.91 up to y 2.085, met1 over FN to P c7
col $c8 0.335 0.665
sp::rect locali 4.825 0.415 4.995 2.085
hrow 4.22 4.55 $ypd
# --- met1 ---
# Z: cZ to c3, low in the N row (0.14 above the VGND rail)
sp::cut mcon $cZ $yn
sp::cut mcon $c3 $yn
sp::rect metal1 [expr {$cZ-0.145}] 0.385 [expr {$c3+0.145}] 0.615
# QB column at x 3.245
sp::cut mcon 3.245 $yn
sp::cut mcon 3.245 2.02
sp::cut mcon 3.245 $ypd
sp::rect metal1 3.10 0.385 3.39 0.615
sp::rect metal1 3.10 2.715 3.39 2.945
sp::rect metal1 3.175 0.385 3.315 2.945
sp::rect metal1 3.13 1.875 3.36 2.165
# A: column 7 pad to column 10 pad
sp::cut mcon 3.75 $yp
sp::cut mcon 5.73 $yp
sp::rect metal1 3.605 1.485 3.895 1.715
sp::rect metal1 5.585 1.485 5.875 1.715
sp::rect metal1 3.75 1.53 5.73 1.67
# Q: L (c0) up to the P contact
sp::cut mcon $c0 1.18
sp::cut mcon $c0 2.45
sp::rect metal1 0.145 1.035 0.375 2.595
# FP: li column top (4.91, 2.0) to P c7
sp::cut mcon 4.91 2.0
sp::cut mcon $c7 $ypd
sp::rect metal1 4.795 1.855 5.025 2.945
sp::rect metal1 4.24 2.715 5.025 2.945
# --- signal pins (li1) ---
sp::pin A locali 3.585 1.515 3.915 1.685 input signal 5
sp::pin B locali [expr {$xB-0.165}] 1.515 [expr {$xB+0.165}] 1.685 input signal 6
sp::pin RESET_B locali [expr {$xR-0.085}] 1.435 [expr {$xR+0.085}] 1.765 input signal 7
sp::pin Q locali 0.175 2.275 0.345 2.995 output signal 8
sp::finish spmuller__c2r_1
