# spmuller__mutex_1 layout generator (own drawing; see the .spice for the circuit)
# Columns (gate nets), left to right: R1 | n2 n2 | n1 n1 | R2
#   P row: n1 |R1| VPWR |n2| n1 |n2| G2  ||  G1 |n1| n2 |n1| VPWR |R2| n2
#   N row: n1 |R1| x1   |n2| VGND|n2| G2  ||  G1 |n1| VGND|n1| x2  |R2| n2
# (PA1 PB1 PF2 / NA1 NB1 NF2 on the left, mirrored on the right.)
set W [sp::frame spmuller__mutex_1 8]
# --- diffusion ---
sp::rect ndiff 0.205 0.35 1.785 1.09
sp::rect ndiff 2.055 0.35 3.635 1.09
sp::rect pdiff 0.205 1.84 1.785 2.96
sp::rect pdiff 2.055 1.84 3.635 2.96
# --- gates ---
foreach x {0.49 0.92 1.35 2.34 2.77 3.20} {
    sp::rect poly $x 0.22 [expr {$x+0.15}] 3.09
}
# n2 bridge (c2-c3) and n1 bridge (c4-c5) in the middle band
sp::rect poly 0.92 1.235 1.50 1.565
sp::cut polycont 1.21 1.40
sp::lipad 1.21 1.40 v
sp::rect poly 2.34 1.235 2.92 1.565
sp::cut polycont 2.63 1.40
sp::lipad 2.63 1.40 v
# input pads R1 (c1), R2 (c6)
sp::polypad 0.565 1.40
sp::polypad 3.275 1.40
# --- diffusion contacts ---
foreach x {0.35 1.21 1.64 2.20 2.63 3.49} { sp::cut ndiffc $x 0.72 }
foreach x {0.35 1.21 1.64 2.20 2.63 3.49} { sp::cut pdiffc $x 2.00 }
foreach x {1.64 2.20} { sp::cut pdiffc $x 2.60 }
foreach x {0.78 3.06} { sp::cut pdiffc $x 2.75 }
# --- li1 ---
# n1: d0 N/P pads, jog around the R1 pad, P-row strip to d2
sp::rect locali 0.265 0.555 0.435 0.885
sp::rect locali 0.14 0.555 0.31 2.085
sp::rect locali 0.14 1.915 1.375 2.085
# n2: mirror
sp::rect locali 3.405 0.555 3.575 0.885
sp::rect locali 3.53 0.555 3.70 2.085
sp::rect locali 2.465 1.915 3.70 2.085
# G2, G1 verticals
sp::rect locali 1.555 0.555 1.725 2.765
sp::rect locali 2.115 0.555 2.285 2.765
# VGND (d2, d5 N) and VPWR (d1, d6 P)
sp::rect locali 1.125 0 1.295 0.885
sp::rect locali 2.545 0 2.715 0.885
sp::rect locali 0.695 2.585 0.865 3.33
sp::rect locali 2.975 2.585 3.145 3.33
# --- met1 ---
# n1: d2 P contact -> track above the n2 pad -> n1 bridge contact
sp::via1pad 1.21 2.00 v
sp::rect metal1 1.095 1.70 1.325 2.00
sp::rect metal1 1.095 1.70 2.745 1.84
sp::via1pad 2.63 1.40 v
sp::rect metal1 2.515 1.40 2.745 1.84
# n2: d7 N contact -> track below the n1 pad -> n2 bridge contact
sp::via1pad 3.49 0.72 v
sp::rect metal1 3.375 0.72 3.605 1.11
sp::rect metal1 1.095 0.97 3.605 1.11
sp::via1pad 1.21 1.40 v
sp::rect metal1 1.095 0.97 1.325 1.40
# --- signal pins (li1) ---
sp::pin R1 locali 0.48 1.235 0.65 1.565 input signal 5
sp::pin R2 locali 3.19 1.235 3.36 1.565 input signal 6
sp::pin G1 locali 2.115 0.555 2.285 2.685 output signal 7
sp::pin G2 locali 1.555 0.555 1.725 2.685 output signal 8
sp::finish spmuller__mutex_1
