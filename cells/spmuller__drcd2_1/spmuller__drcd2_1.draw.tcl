# spmuller__drcd2_1 layout generator (own drawing; see the .spice for the circuit)
# N row, left to right: D | NI (DB) | VGND | T1 | X | T0 | DB | F0 | X | F1 |
#   VGND | keeper NK (D, L 2.0, W 0.42 notch) | DB || diffusion break ||
#   X | N2 (DB) | VPWR.
# P row: D | PI (DB) | VPWR | P(T1) | Y | P(T0) P(F0) P(F1) | DB | PK (D) |
#   VPWR (notch W 0.42) || break || Y | P2 (DB) | VGND.
# PK's gate column runs down into the NK poly island (both gate D).
# Wiring: li1 D (left column + track above the input pads), Y (P row),
# rail stubs; met1 X (track y 0.50) and DB (track y 1.25 with stubs).
set W [sp::frame spmuller__drcd2_1 13]
# full-width NPC band over the poly-contact row (as the hs cells have it), so
# the npc grown around a contact near the cell edge never leaves a gap to a
# neighbour's npc (npc.2)
sp::hints NPC 0 1.23 $W 1.73
# --- diffusion ---
sp::rect ndiff 0.135 0.255 2.805 0.995            ;# N line W 0.74
sp::rect ndiff 2.805 0.255 5.155 0.675            ;# NK notch W 0.42
sp::rect ndiff 5.425 0.255 6.105 0.675            ;# N2 island W 0.42
sp::rect pdiff 0.135 1.84 2.805 3.09              ;# P line W 1.25
sp::rect pdiff 2.805 2.67 3.305 3.09              ;# PK notch W 0.42
sp::rect pdiff 3.575 1.84 4.255 2.26              ;# P2 island W 0.42
# --- poly ---
foreach x {0.40 0.965 1.445 1.925 2.405} {
    sp::rect poly $x 0.125 [expr {$x+0.15}] 3.22  ;# NI/PI T1 T0 F0 F1
}
sp::rect poly 2.89 0.125 4.89 0.805               ;# NK island (L 2.0)
sp::rect poly 2.89 0.805 3.04 3.22                ;# PK (D), joins the island
sp::rect poly 5.69 0.125 5.84 1.50                ;# N2 (DB)
sp::rect poly 3.84 1.50 3.99 2.39                 ;# P2 (DB)
sp::polypad 0.62 1.50                             ;# DB (NI/PI)
sp::polypad 1.10 1.50                             ;# T1
sp::polypad 1.58 1.50                             ;# T0
sp::polypad 2.06 1.50                             ;# F0
sp::polypad 2.54 1.50                             ;# F1
sp::polypad 3.03 1.50                             ;# D (keeper)
sp::polypad 3.79 1.50                             ;# DB (P2)
sp::polypad 5.64 1.50                             ;# DB (N2)
# --- diffusion contacts ---
foreach {x y} {0.26 0.45 0.26 0.80 0.80 0.45 1.28 0.50 1.76 0.87 2.24 0.50
               2.72 0.45 5.03 0.465 5.55 0.50 5.98 0.465} {
    sp::cut ndiffc $x $y
}
foreach {x y} {0.26 2.05 0.26 2.45 0.26 2.85 0.80 2.875 0.80 2.475 1.28 2.385
               2.72 2.80 3.18 2.875 3.70 2.05 4.13 2.05} {
    sp::cut pdiffc $x $y
}
# --- li1 ---
sp::rect locali 0.175 0.285 0.345 3.015           ;# D (NI/PI drains)
sp::rect locali 0.175 1.835 3.115 2.005           ;# D to the keeper gate
sp::rect locali 2.945 1.335 3.115 2.005
sp::rect locali 0.715 0 0.885 0.615               ;# VGND (NI, T1)
sp::rect locali 2.635 0 2.805 0.615               ;# VGND (F1, NK)
sp::rect locali 0.715 2.31 0.885 3.33             ;# VPWR (PI, P(T1))
sp::rect locali 3.095 2.71 3.265 3.33             ;# VPWR (PK)
sp::lipad 1.28 0.50 v                             ;# X
sp::lipad 2.24 0.50 v                             ;# X
sp::lipad 1.76 0.87 v                             ;# DB
sp::lipad 2.72 2.80 h                             ;# DB (p)
sp::rect locali 1.115 2.30 3.785 2.47             ;# Y
sp::rect locali 3.615 1.885 3.785 2.47
sp::rect locali 4.045 0 4.215 2.215               ;# VGND (P2)
sp::rect locali 4.945 0.30 5.115 1.585            ;# DB: NK drain to N2 gate
sp::rect locali 4.945 1.415 5.725 1.585
sp::lipad 5.55 0.50 v                             ;# X (N2)
sp::rect locali 5.895 0.30 6.065 3.33             ;# VPWR (N2)
# --- met1 ---
foreach {x y} {1.28 0.50 2.24 0.50 5.55 0.50} { sp::via1pad $x $y h }
sp::rect metal1 1.135 0.43 5.695 0.57             ;# X
foreach {x y} {1.76 0.87 2.72 2.80 0.62 1.50 3.79 1.50 5.64 1.50} { sp::via1pad $x $y v }
sp::rect metal1 0.505 1.18 5.755 1.32             ;# DB track
sp::rect metal1 1.69 0.725 1.83 1.32              ;# DB stub (n)
sp::rect metal1 2.65 1.18 2.79 2.90               ;# DB stub (p)
sp::rect metal1 0.505 1.18 0.735 1.645            ;# DB to NI/PI gate
sp::rect metal1 3.675 1.18 3.905 1.645            ;# DB to P2 gate
sp::rect metal1 5.525 1.18 5.755 1.645            ;# DB to N2 gate
# --- signal pins (li1) ---
sp::pin T1 locali 1.015 1.335 1.185 1.665 input signal 5
sp::pin T0 locali 1.495 1.335 1.665 1.665 input signal 6
sp::pin F0 locali 1.975 1.335 2.145 1.665 input signal 7
sp::pin F1 locali 2.455 1.335 2.625 1.665 input signal 8
sp::pin D locali 0.175 2.05 0.345 2.935 output signal 9
sp::finish spmuller__drcd2_1
