# spmuller__drcd4_1 layout generator (own drawing; see the .spice for the circuit)
# One diffusion line per row, gate columns from the left (x of the gate):
#   NOR0 T0 0.50 F0 0.98 | NOR1 F1 1.98 T1 2.46 | NOR2 T2 2.94 F2 3.42 |
#   NOR3 F3 4.42 T3 4.90 | stack E3 5.38 E2 5.86 E0 6.34 E1 6.82 | Z 7.06 |
#   keeper NK / PK (ZB, L 2.0) 7.225..9.225 | VGND / VPWR 9.37 |
#   NZ / PZ (Z) 9.63 | ZB 9.87 || island NI / PI (ZB) 10.63, D 10.87.
# The W steps at x 7.15 and 9.30 sit 0.25 from the W 0.74 / 1.25 gates
# (poly.7) and 0.075 from the keeper poly (poly.4).
# N row: VGND -T0- E0 -F0- VGND -F1- E1 -T1- VGND -T2- E2 -F2- VGND -F3- E3
#   -T3- VGND -E3- n1 -E2- n2 -E0- n3 -E1- Z -NK- VGND -NZ- ZB (W 0.74; NK,
#   NZ W 0.42), island VGND -NI- D (W 0.74).
# P row: VPWR -T0- a0 -F0- E0 | E1 -F1- a1 -T1- VPWR -T2- a2 -F2- E2 | E3
#   -F3- a3 -T3- VPWR -E3- p1 -E2- p2 -E0- p3 -E1- Z -PK- VPWR -PZ- ZB
#   (W 1.25; PK W 0.42, PZ W 0.74), island VPWR -PI- D (W 1.25).
# Wiring of the NOR outputs to the stack gates (no crossing on one layer):
#   E0: met1 N contact -> P contact at x 0.74; li1 tunnel y 1.92 to its gate.
#   E1: met1 at x 2.22; li1 tunnel y 2.26 to its gate.
#   E2: met1 at x 3.18; met1 track y 0.50 to its gate pad.
#   E3: li1 from the N contact (y 1.08) to its gate pad; met1 y 2.80 from
#       the P contact down to the pad.
#   Z: met1 N -> P at x 7.06, li1 y 1.08 to the NZ / PZ pad (x 9.37).
#   ZB: li1 column x 9.87 (N, P contacts, NI / PI pad at 10.39), met1 y 1.50
#       to the keeper pad (x 8.22, on the keeper's poly neck).
set W [sp::frame spmuller__drcd4_1 24]
sp::hints NPC 0 1.23 $W 1.76
# --- diffusion ---
sp::rect ndiff 0.135 0.255 7.15 0.995             ;# NORs and stack, W 0.74
sp::rect ndiff 7.15 0.255 9.995 0.675             ;# NK, NZ, W 0.42
sp::rect ndiff 10.265 0.255 10.995 0.995          ;# NI, W 0.74
sp::rect pdiff 0.135 1.84 1.345 3.09              ;# NOR0, W 1.25
sp::rect pdiff 1.615 1.84 3.785 3.09              ;# NOR1, NOR2
sp::rect pdiff 4.055 1.84 7.15 3.09               ;# NOR3, stack
sp::rect pdiff 7.15 2.67 9.30 3.09                ;# PK, W 0.42
sp::rect pdiff 9.30 2.35 9.995 3.09               ;# PZ, W 0.74
sp::rect pdiff 10.265 1.84 10.995 3.09            ;# PI, W 1.25
# --- poly ---
foreach x {0.50 0.98 1.98 2.46 2.94 3.42 4.42 4.90 5.38 5.86 6.34 6.82 9.63 10.63} {
    sp::rect poly [expr {$x-0.075}] 0.125 [expr {$x+0.075}] 3.22
}
sp::rect poly 7.225 0.125 9.225 0.805             ;# NK (ZB), L 2.0
sp::rect poly 7.225 2.54 9.225 3.22               ;# PK (ZB), L 2.0
sp::rect poly 8.145 0.805 8.295 2.54              ;# keeper neck
sp::rect poly 9.235 1.335 9.705 1.665             ;# NZ / PZ pad arm
sp::rect poly 10.255 1.335 10.705 1.665           ;# NI / PI pad arm
foreach {x net} {0.50 T0 0.98 F0 1.98 F1 2.46 T1 2.94 T2 3.42 F2 4.42 F3 4.90 T3
                 5.38 E3 5.86 E2 6.34 E0 6.82 E1 8.22 ZB 9.37 Z 10.39 ZB} {
    sp::polypad $x 1.50
}
# --- diffusion contacts ---
foreach {x y} {0.26 0.465 0.74 0.50 1.48 0.465 2.22 0.50 2.70 0.465 3.18 0.50
               3.92 0.465 4.66 0.50 5.14 0.465 7.06 0.465 9.37 0.465 9.87 0.465
               10.39 0.465 10.87 0.45 10.87 0.80} {
    sp::cut ndiffc $x $y
}
foreach {x y} {0.26 2.85 1.22 2.80 1.74 2.80 2.70 2.85 3.66 2.80 4.18 2.80
               5.14 2.85 7.06 2.80 9.37 2.85 9.87 2.72 10.39 2.85
               10.87 2.05 10.87 2.45 10.87 2.85} {
    sp::cut pdiffc $x $y
}
# --- li1 ---
foreach x {0.26 1.48 2.70 3.92 5.14 9.37 10.39} {       ;# VGND
    sp::rect locali [expr {$x-0.085}] 0 [expr {$x+0.085}] 0.63
}
foreach x {0.26 2.70 5.14 9.37 10.39} {                 ;# VPWR
    sp::rect locali [expr {$x-0.085}] 2.685 [expr {$x+0.085}] 3.33
}
foreach x {0.74 2.22 3.18} { sp::lipad $x 0.50 v }       ;# E0 E1 E2 (N)
foreach x {3.66 4.18} { sp::lipad $x 2.80 v }            ;# E2 E3 (P)
# E0: P contact down to the tunnel y 1.92, tunnel to the E0 gate pad
sp::rect locali 1.135 1.835 1.305 2.965
sp::rect locali 1.135 1.835 6.425 2.005
sp::rect locali 6.255 1.335 6.425 2.005
# E1: P contact down to the tunnel y 2.26, tunnel to the E1 gate pad
sp::rect locali 1.655 2.175 1.825 2.965
sp::rect locali 1.655 2.175 6.905 2.345
sp::rect locali 6.735 1.335 6.905 2.345
# E3: N contact up to y 1.08, across to the E3 gate pad
sp::rect locali 4.575 0.335 4.745 1.165
sp::rect locali 4.575 0.995 5.465 1.165
sp::rect locali 5.295 0.995 5.465 1.665
# Z: N contact up to y 1.08, across to the NZ / PZ pad; P contact pad
sp::rect locali 6.975 0.30 7.145 1.165
sp::rect locali 6.975 0.995 9.455 1.165
sp::rect locali 9.285 0.995 9.455 1.665
sp::lipad 7.06 2.80 v
# ZB: column from the N to the P contact, across to the NI / PI pad
sp::rect locali 9.785 0.30 9.955 2.885
sp::rect locali 9.785 1.415 10.475 1.585
# D: the NI / PI drains
sp::rect locali 10.785 0.285 10.955 3.015
# --- met1 ---
# E0
sp::via1pad 0.74 0.50 h
sp::via1pad 1.22 2.80 h
sp::rect metal1 0.67 0.50 0.81 2.80
sp::rect metal1 0.67 2.73 1.22 2.87
# E1
sp::via1pad 2.22 0.50 h
sp::via1pad 1.74 2.80 h
sp::rect metal1 2.15 0.50 2.29 2.80
sp::rect metal1 1.74 2.73 2.29 2.87
# E2
sp::via1pad 3.18 0.50 h
sp::via1pad 3.66 2.80 h
sp::rect metal1 3.11 0.50 3.25 2.80
sp::rect metal1 3.11 2.73 3.66 2.87
sp::rect metal1 3.18 0.43 5.93 0.57
sp::rect metal1 5.79 0.43 5.93 1.50
sp::via1pad 5.86 1.50 v
# E3
sp::via1pad 4.18 2.80 h
sp::rect metal1 4.18 2.73 5.45 2.87
sp::rect metal1 5.31 1.50 5.45 2.87
sp::via1pad 5.38 1.50 v
# Z
sp::via1pad 7.06 0.50 h
sp::via1pad 7.06 2.80 h
sp::rect metal1 6.99 0.50 7.13 2.80
# ZB
sp::via1pad 8.22 1.50 v
sp::via1pad 9.87 1.50 v
sp::rect metal1 8.22 1.43 9.87 1.57
# --- signal pins (li1) ---
set idx 5
foreach {x net} {0.50 T0 0.98 F0 1.98 F1 2.46 T1 2.94 T2 3.42 F2 4.42 F3 4.90 T3} {
    sp::pin $net locali [expr {$x-0.085}] 1.335 [expr {$x+0.085}] 1.665 input signal $idx
    incr idx
}
sp::pin D locali 10.785 2.05 10.955 2.935 output signal $idx
sp::finish spmuller__drcd4_1
