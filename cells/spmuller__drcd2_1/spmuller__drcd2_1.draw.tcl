# spmuller__drcd2_1 layout generator (own drawing; see the .spice for the circuit)
# N row, left to right:
#   island  X | N2 (DB) | m | NF0f (F0) | VPWR | NT0f (T0) | m        (W 0.42)
#   main    VGND | T1 | X | T0 | DB | F0 | X | F1 | VGND               (W 0.74)
#   notch   (VGND) | NKR (VPWR, L 4) | k | NK (D) | DB                  (W 0.42)
#   inv     D | NI (DB) | VGND                                          (W 0.74)
# P row: main VPWR | P(T1) | Y | P(T0) | p2 | P(F0) | p3 | P(F1) | DB (W 1.25),
#   P2 island p3 | P2 (DB) | F1 (W 0.42), PK island DB | PK (D) | VPWR (W 0.42),
#   inverter D | PI (DB) | VPWR (W 1.25).
# NK and PK share one gate column (D); NI and PI share one (DB).
# Wiring: met1 X (y 0.50), m jumper (y 0.85), DB track (y 1.25), T0 (y 1.58,
# main pad to NT0f), F0 (y 1.90, main pad to NF0f), F1 (main pad to P2's far
# terminal); li1 p3 (y 2.80), P-side DB (y 2.20), D (inverter to the PK/NK pad).
set W [sp::frame spmuller__drcd2_1 21]
sp::hints NPC 0 1.23 $W 1.73
# --- diffusion ---
sp::rect ndiff 0.135 0.255 1.79 0.675             ;# island W 0.42
sp::rect ndiff 2.06 0.255 4.205 0.995             ;# main W 0.74
sp::rect ndiff 4.205 0.255 8.915 0.675            ;# keeper notch W 0.42
sp::rect ndiff 9.185 0.255 9.865 0.995            ;# NI W 0.74
sp::rect pdiff 2.06 1.84 4.205 3.09               ;# main W 1.25
sp::rect pdiff 5.60 2.67 6.30 3.09                ;# P2 W 0.42 (x > 5.5: latch-up reach in a row of three)
sp::rect pdiff 8.235 2.67 8.915 3.09              ;# PK W 0.42
sp::rect pdiff 9.185 1.84 9.865 3.09              ;# PI W 1.25
# --- poly ---
sp::rect poly 0.40 0.125 0.55 2.515               ;# N2 (DB), pad in the P area
sp::rect poly 0.88 0.125 1.03 1.335               ;# NF0f
sp::rect poly 1.375 0.125 1.525 1.665             ;# NT0f
foreach x {2.325 2.805 3.285 3.765} {
    sp::rect poly $x 0.125 [expr {$x+0.15}] 3.22  ;# T1 T0 F0 F1
}
sp::rect poly 4.29 0.125 8.29 0.805               ;# NKR (L 4.0)
sp::rect poly 7.10 0.805 7.25 1.335               ;# NKR gate to its pad
sp::rect poly 8.50 0.125 8.65 3.22                ;# NK / PK (D)
sp::rect poly 5.865 2.035 6.015 3.22                ;# P2 (DB)
sp::rect poly 9.45 0.125 9.60 3.22                ;# NI / PI (DB)
sp::polypad 0.475 2.35                            ;# DB (N2)
sp::polypad 0.895 1.50                            ;# F0 (NF0f)
sp::polypad 1.575 1.50                            ;# T0 (NT0f)
sp::polypad 2.46 1.50                             ;# T1
sp::polypad 2.94 1.50                             ;# T0
sp::polypad 3.42 1.50                             ;# F0
sp::polypad 3.90 1.50                             ;# F1
sp::polypad 7.175 1.50                            ;# VPWR (NKR)
sp::polypad 5.94 2.20                            ;# DB (P2)
sp::polypad 8.575 2.20                            ;# D (PK / NK)
sp::polypad 9.67 1.50                             ;# DB (NI / PI)
# --- diffusion contacts ---
foreach {x y} {0.26 0.465 0.715 0.465 1.235 0.465 1.665 0.465
               2.185 0.45 2.64 0.50 3.12 0.87 3.60 0.50 4.08 0.45
               8.79 0.465 9.31 0.45 9.31 0.80 9.74 0.45} {
    sp::cut ndiffc $x $y
}
foreach {x y} {2.185 2.475 2.185 2.875 3.60 2.82 4.08 2.20 5.725 2.82 6.155 2.80
               8.36 2.82 8.79 2.88 9.31 2.05 9.31 2.45 9.31 2.85 9.74 2.475 9.74 2.875} {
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
sp::rect locali 3.995 0 4.165 0.615               ;# VGND (F1, NKR)
sp::rect locali 2.10 2.31 2.27 3.33               ;# VPWR (P(T1))
sp::rect locali 3.435 2.735 5.89 2.905           ;# p3
sp::rect locali 3.915 2.115 6.025 2.285            ;# DB (p side) to the P2 gate
sp::rect locali 6.07 2.635 6.24 2.965           ;# F1 (P2)
sp::rect locali 7.09 1.335 7.26 3.33              ;# VPWR (NKR gate)
sp::lipad 8.79 0.465 v                            ;# DB (NK)
sp::lipad 8.36 2.82 v                             ;# DB (PK)
sp::rect locali 8.705 2.715 8.875 3.33            ;# VPWR (PK)
sp::rect locali 8.49 2.115 9.395 2.285            ;# D to the PK / NK gate
sp::rect locali 9.225 0.285 9.395 3.015           ;# D (NI / PI drains)
sp::rect locali 9.655 0 9.825 0.615               ;# VGND (NI)
sp::rect locali 9.655 2.31 9.825 3.33             ;# VPWR (PI)
# --- met1 ---
foreach {x y} {0.26 0.50 2.64 0.50 3.60 0.50} { sp::via1pad $x $y h }
sp::rect metal1 0.115 0.43 3.745 0.57             ;# X
foreach {x y} {0.715 0.85 1.665 0.85} { sp::via1pad $x $y h }
sp::rect metal1 0.57 0.735 1.81 0.965             ;# m jumper
sp::rect metal1 0.405 1.18 9.785 1.32             ;# DB track
sp::via1pad 0.475 2.35 v                          ;# DB (N2 pad)
sp::rect metal1 0.405 1.18 0.545 2.35
sp::via1pad 3.12 0.87 v                           ;# DB (main n)
sp::rect metal1 3.05 0.87 3.19 1.32
sp::via1pad 4.45 2.20 h                           ;# DB (p side)
sp::rect metal1 4.38 1.18 4.52 2.20
sp::via1pad 8.36 2.82 h                           ;# DB (PK)
sp::rect metal1 8.29 1.18 8.43 2.82
sp::via1pad 8.79 0.50 h                           ;# DB (NK)
sp::rect metal1 8.72 0.50 8.86 1.32
sp::via1pad 9.67 1.50 v                           ;# DB (NI / PI)
sp::rect metal1 9.555 1.18 9.785 1.645
foreach {x y} {2.94 1.58 1.575 1.58} { sp::via1pad $x $y h }
sp::rect metal1 1.43 1.465 3.085 1.695            ;# T0
foreach {x y} {3.42 1.58 0.895 1.58} { sp::via1pad $x $y h }
sp::rect metal1 0.825 1.835 3.49 1.975            ;# F0
sp::rect metal1 3.35 1.58 3.49 1.975
sp::rect metal1 0.825 1.58 0.965 1.975
sp::via1pad 3.90 1.58 h                           ;# F1
sp::via1pad 6.155 2.80 h
sp::rect metal1 3.83 1.58 3.97 2.60
sp::rect metal1 3.83 2.46 6.30 2.60
sp::rect metal1 6.01 2.46 6.30 2.80
# --- signal pins (li1) ---
sp::pin T1 locali 2.375 1.335 2.545 1.665 input signal 5
sp::pin T0 locali 2.855 1.335 3.025 1.665 input signal 6
sp::pin F0 locali 3.335 1.335 3.505 1.665 input signal 7
sp::pin F1 locali 3.815 1.335 3.985 1.665 input signal 8
sp::pin D locali 9.225 2.05 9.395 2.935 output signal 9
sp::finish spmuller__drcd2_1
