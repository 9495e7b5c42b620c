# spmuller__drcd2_1 layout generator (own drawing; see the .spice for the circuit)
# N row, left to right:
#   island  X | N2 (DB) | m | NF0f (F0) | VPWR | NT0f (T0) | m        (W 0.42)
#   main    VGND | T1 | X | T0 | DB | F0 | X | F1 | VGND               (W 0.74)
#   keeper  k | KF1 (F1) | VGND | KT0 (T0) | k | KF0 (F0) | VGND | KT1 (T1) | k | NK (D) | DB (W 0.42)
#   inv     D | NI (DB) | VGND                                          (W 0.74)
# P row: main VPWR | P(T1) | Y | P(T0) | p2 | P(F0) | p3 | P(F1) | DB (W 1.25),
#   P2 island p3 | P2 (DB) | F1 (W 0.42), PK island VPWR | PK (D) | DB (W 0.42),
#   inverter D | PI (DB) | VPWR (W 1.25).
# NK and PK share one gate column (D); NI and PI share one (DB).
# Wiring: met1 X (y 0.50), m jumper (y 0.85), DB track (y 1.25), T0 (y 1.58,
# main pad to NT0f), F0 (y 1.90, NF0f - main pad - KF0), T1 (y 2.25, li riser
# from the pin to KT1), F1 (KF1 pad y 1.58 -> x 6.6 -> y 2.82 -> P2's far
# terminal); F1 poly jog (y 1.07-1.34) from the F1 column to KF1 plus a li1
# strip from the F1 pin to the KF1 pad; li1 T0 (y 1.92, pin to KT0), p3
# (y 2.82), P-side DB (y 2.45: main, P2 gate, PK), D (y 1.92, inverter to
# the NK/PK pad), k (y 0.88).
set W [sp::frame spmuller__drcd2_1 18]
sp::hints NPC 0 1.23 $W 1.76
# --- diffusion ---
sp::rect ndiff 0.135 0.255 1.79 0.675             ;# island W 0.42
sp::rect ndiff 2.06 0.255 4.205 0.995             ;# main W 0.74
sp::rect ndiff 4.475 0.255 7.125 0.675            ;# keeper chain W 0.42
sp::rect ndiff 7.745 0.255 8.425 0.995            ;# NI W 0.74
sp::rect pdiff 2.06 1.84 4.205 3.09               ;# main W 1.25
sp::rect pdiff 4.475 2.67 5.225 3.09              ;# P2 W 0.42
sp::rect pdiff 6.395 2.67 7.075 3.09              ;# PK W 0.42
sp::rect pdiff 7.745 1.84 8.425 3.09              ;# PI W 1.25
# --- poly ---
sp::rect poly 0.40 0.125 0.55 2.515               ;# N2 (DB), pad in the P area
sp::rect poly 0.88 0.125 1.03 1.335               ;# NF0f
sp::rect poly 1.375 0.125 1.525 1.665             ;# NT0f
foreach x {2.325 2.805 3.285 3.765} {
    sp::rect poly $x 0.125 [expr {$x+0.15}] 3.22  ;# T1 T0 F0 F1
}
sp::rect poly 3.765 1.07 4.89 1.335               ;# F1 jog to the keeper gate KF1
sp::rect poly 4.74 0.125 4.89 1.335               ;# KF1 (F1)
sp::rect poly 5.22 0.125 5.37 1.755               ;# KT0 (T0)
sp::rect poly 5.70 0.125 5.85 1.755               ;# KF0 (F0)
sp::rect poly 6.18 0.125 6.33 1.755               ;# KT1 (T1)
sp::rect poly 6.66 0.125 6.81 3.22                ;# NK / PK (D)
sp::rect poly 4.74 2.185 4.89 3.22                 ;# P2 (DB)
sp::rect poly 8.01 0.125 8.16 3.22                ;# NI / PI (DB)
sp::polypad 0.475 2.35                            ;# DB (N2)
sp::polypad 0.895 1.50                            ;# F0 (NF0f)
sp::polypad 1.575 1.50                            ;# T0 (NT0f)
sp::polypad 2.46 1.50                             ;# T1
sp::polypad 2.94 1.50                             ;# T0
sp::polypad 3.42 1.50                             ;# F0
sp::polypad 3.90 1.50                             ;# F1
sp::polypad 4.815 1.50                            ;# F1 (KF1; to P2 by met1)
sp::polypad 5.295 1.92                            ;# T0 (KT0)
sp::polypad 5.775 1.92                            ;# F0 (KF0)
sp::polypad 6.255 1.92                            ;# T1 (KT1)
sp::polypad 6.735 1.92                            ;# D (NK / PK)
sp::polypad 4.815 2.35                           ;# DB (P2)
sp::polypad 8.23 1.50                             ;# DB (NI / PI)
# --- diffusion contacts ---
foreach {x y} {0.26 0.465 0.715 0.465 1.235 0.465 1.665 0.465
               2.185 0.45 2.64 0.50 3.12 0.87 3.60 0.50 4.08 0.45
               4.60 0.465 5.08 0.465 5.56 0.465 6.04 0.465 6.52 0.465 7.00 0.465
               7.87 0.45 7.87 0.80 8.30 0.45} {
    sp::cut ndiffc $x $y
}
foreach {x y} {2.185 2.475 2.185 2.875 3.60 2.82 4.08 2.45 4.60 2.82 5.10 2.82
               6.52 2.88 6.95 2.815 7.87 2.05 7.87 2.45 7.87 2.85 8.30 2.475 8.30 2.875} {
    sp::cut pdiffc $x $y
}
# --- li1 ---
sp::lipad 0.26 0.465 v                            ;# X (island)
sp::rect locali 0.63 0.30 0.80 0.95               ;# m
sp::rect locali 1.58 0.30 1.75 0.95               ;# m
sp::rect locali 1.15 0.30 1.32 3.33               ;# VPWR (NF0f / NT0f)
sp::rect locali 2.10 0 2.27 0.615                 ;# VGND (T1)
sp::lipad 2.64 0.50 v                             ;# X
sp::lipad 3.12 0.87 v                             ;# DB
sp::lipad 3.60 0.50 v                             ;# X
sp::rect locali 3.995 0 4.165 0.615               ;# VGND (F1)
sp::rect locali 2.10 2.31 2.27 3.33               ;# VPWR (P(T1))
sp::rect locali 3.435 2.735 4.765 2.905           ;# p3 (main to P2)
sp::rect locali 3.915 2.365 7.035 2.535           ;# DB (p side): main, P2 gate, PK
sp::rect locali 6.865 2.365 7.035 2.985           ;# DB (PK)
sp::lipad 5.10 2.82 h                             ;# F1 (P2)
sp::rect locali 3.815 1.415 4.90 1.585           ;# F1 pin to the KF1 pad (li path, not only poly)
sp::rect locali 2.375 1.495 2.685 1.665           ;# T1 out of its pin
sp::rect locali 2.515 1.495 2.685 2.335           ;# T1 riser to met1
sp::rect locali 2.855 1.335 3.025 2.005           ;# T0 riser
sp::rect locali 2.855 1.835 5.38 2.005            ;# T0 to KT0
foreach x {5.08 6.04} { sp::rect locali [expr {$x-0.085}] 0 [expr {$x+0.085}] 0.63 } ;# VGND (keepers)
foreach x {4.60 5.56 6.52} { sp::rect locali [expr {$x-0.085}] 0.30 [expr {$x+0.085}] 0.97 } ;# k
sp::rect locali 4.515 0.80 6.605 0.97             ;# k
sp::lipad 7.00 0.465 v                            ;# DB (NK)
sp::rect locali 6.435 2.715 6.605 3.33            ;# VPWR (PK)
sp::rect locali 6.65 1.835 7.955 2.005            ;# D to the PK / NK gate
sp::rect locali 7.785 0.285 7.955 3.015           ;# D (NI / PI drains)
sp::rect locali 8.215 0 8.385 0.615               ;# VGND (NI)
sp::rect locali 8.215 2.31 8.385 3.33             ;# VPWR (PI)
# --- met1 ---
foreach {x y} {0.26 0.50 2.64 0.50 3.60 0.50} { sp::via1pad $x $y h }
sp::rect metal1 0.115 0.43 3.745 0.57             ;# X
foreach {x y} {0.715 0.85 1.665 0.85} { sp::via1pad $x $y h }
sp::rect metal1 0.57 0.735 1.81 0.965             ;# m jumper
sp::rect metal1 0.405 1.13 8.345 1.27             ;# DB track
sp::via1pad 0.475 2.35 v                          ;# DB (N2 pad)
sp::rect metal1 0.405 1.13 0.545 2.35
sp::via1pad 3.12 0.87 v                           ;# DB (main n)
sp::rect metal1 3.005 0.87 3.235 1.27
sp::via1pad 6.95 2.78 v                           ;# DB (PK, p side)
sp::rect metal1 6.88 1.13 7.02 2.78
sp::via1pad 7.00 0.50 h                           ;# DB (NK)
sp::rect metal1 6.93 0.50 7.07 1.27
sp::via1pad 8.23 1.50 v                           ;# DB (NI / PI)
sp::rect metal1 8.115 1.13 8.345 1.645
foreach {x y} {2.94 1.58 1.575 1.58} { sp::via1pad $x $y h }
# T0 strip 0.285 high (y 1.41..1.695) with 0.14 to the DB track (top 1.27)
# and to F0 (1.835): room for a router's via1 pad (0.26) on the T0 pin; at
# 0.23 high every via on it came within 0.125 of F0 and OpenROAD left
# T0-F0 shorts in a placed block
sp::rect metal1 1.43 1.41 3.085 1.695            ;# T0
foreach {x y} {3.42 1.58 0.895 1.58 5.775 1.92} { sp::via1pad $x $y h }
sp::rect metal1 0.825 1.835 5.92 1.975            ;# F0 (to KF0)
sp::rect metal1 3.35 1.58 3.49 1.975
sp::rect metal1 0.825 1.58 0.965 1.975
sp::via1pad 2.60 2.25 h                           ;# T1
sp::via1pad 6.255 1.92 h
sp::rect metal1 2.455 2.18 6.325 2.32             ;# T1 (to KT1)
sp::rect metal1 6.185 1.92 6.325 2.32
sp::via1pad 4.815 1.58 h                          ;# F1 (KF1 pad) to P2
sp::rect metal1 4.67 1.51 6.68 1.65
sp::rect metal1 6.54 1.51 6.68 2.89
sp::via1pad 5.10 2.82 h
sp::rect metal1 4.955 2.75 6.68 2.89
# --- signal pins (li1) ---
sp::pin T1 locali 2.375 1.335 2.545 1.665 input signal 5
sp::pin T0 locali 2.855 1.335 3.025 1.665 input signal 6
sp::pin F0 locali 3.335 1.335 3.505 1.665 input signal 7
sp::pin F1 locali 3.815 1.335 3.985 1.665 input signal 8
sp::pin D locali 7.785 2.05 7.955 2.935 output signal 9
sp::finish spmuller__drcd2_1
