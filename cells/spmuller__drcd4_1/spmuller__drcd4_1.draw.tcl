# spmuller__drcd4_1 layout generator (own drawing; see the .spice for the circuit)
# One diffusion line per row, gate columns from the left (x of the gate):
#   NOR0 T0 0.50 F0 0.98 | NOR1 F1 1.98 T1 2.46 | NOR2 T2 2.94 F2 3.42 |
#   NOR3 F3 4.42 T3 4.90 | stack E3 5.38 E2 5.86 E0 6.34 E1 6.82 | Z 7.06 |
#   NK / PK (ZB) 7.30 | conditional keeper KE0 7.78 KE2 8.26 KE1 8.74
#   KE3 9.22 || island NZ / PZ (Z) 10.22 || island NI / PI (ZB) 11.22.
# The W steps at x 7.15 sit 0.255 from the stack's last gate (poly.7) and
# 0.075 from the NK / PK gate.
# N row: VGND -T0- E0 -F0- VGND -F1- E1 -T1- VGND -T2- E2 -F2- VGND -F3- E3
#   -T3- VGND -E3- n1 -E2- n2 -E0- n3 -E1- Z (W 0.74) -NK- k -KE0- VGND
#   -KE2- k -KE1- VGND -KE3- k (W 0.42) | VGND -NZ- ZB (W 0.42) |
#   VGND -NI- D (W 0.74).
# P row: VPWR -T0- a0 -F0- E0 | E1 -F1- a1 -T1- VPWR -T2- a2 -F2- E2 | E3
#   -F3- a3 -T3- VPWR -E3- p1 -E2- p2 -E0- p3 -E1- Z (W 1.25) -PK- VPWR
#   (W 0.42) | VPWR -PZ- ZB (W 0.74) | VPWR -PI- D (W 1.25).
# Every poly contact sits on y 1.50 (inside the row's npc band); the NZ / PZ
# and NI / PI gates reach theirs by a poly arm into the VGND / VPWR contact
# column on their left.
# Wiring of the NOR outputs to the stack gates (no crossing on one layer):
#   E0: li1 from the N contact (y 0.90) to the gap x 1.48, li1 tunnel y 1.92
#       from the P contact to its gate.
#   E1: met1 from the N contact (y 0.50) to the gap x 1.60, up to the li1
#       tunnel y 2.26 from the P contact to its gate.
#   E2: met1 track y 0.50 from the N contact to its gate pad; the P contact
#       joins it by met1 y 2.80 and the gap column x 3.80.
#   E3: li1 from the N contact (y 1.08) to its gate pad; met1 y 2.80 from
#       the P contact down to the pad.
# On to the keeper gates, all met1 (mcon on each gate pad), nested so that
# no stub crosses a track still running:
#   E0 y 1.105 -> 7.78, E2 y 0.825 -> 8.26 (below the pads),
#   E1 y 2.10 -> 8.74, E3 y 2.45 -> 9.22 (above the pads).
# Z: met1 ring from the N contact (y 0.50) and the P contact (y 2.80) of
#   x 7.06 to x 9.98, where it lands on the NZ / PZ pad; the ring's west side
#   is open, so the E tracks enter it.
# ZB: li1 column x 10.46 (NZ / PZ drains), y 1.50 east to the NI / PI pad,
#   y 1.92 west to the NK / PK pad.  k: li1 y 0.885 over the three k contacts.
set W [sp::frame spmuller__drcd4_1 25]
sp::hints NPC 0 1.23 $W 1.76
# --- diffusion ---
sp::rect ndiff 0.135 0.255 7.15 0.995             ;# NORs and stack, W 0.74
sp::rect ndiff 7.15 0.255 9.585 0.675             ;# NK and keeper chain, W 0.42
sp::rect ndiff 9.855 0.255 10.585 0.675           ;# NZ, W 0.42
sp::rect ndiff 10.855 0.255 11.585 0.995          ;# NI, W 0.74
sp::rect pdiff 0.135 1.84 1.345 3.09              ;# NOR0, W 1.25
sp::rect pdiff 1.615 1.84 3.785 3.09              ;# NOR1, NOR2
sp::rect pdiff 4.055 1.84 7.15 3.09               ;# NOR3, stack
sp::rect pdiff 7.15 2.67 7.665 3.09               ;# PK, W 0.42
sp::rect pdiff 9.855 2.35 10.585 3.09             ;# PZ, W 0.74
sp::rect pdiff 10.855 1.84 11.585 3.09            ;# PI, W 1.25
# --- poly ---
foreach x {0.50 0.98 1.98 2.46 2.94 3.42 4.42 4.90 5.38 5.86 6.34 6.82 7.30 10.22 11.22} {
    sp::rect poly [expr {$x-0.075}] 0.125 [expr {$x+0.075}] 3.22
}
foreach x {7.78 8.26 8.74 9.22} {                   ;# keeper gates, N only
    sp::rect poly [expr {$x-0.075}] 0.125 [expr {$x+0.075}] 1.50
}
sp::rect poly 9.98 1.335 10.22 1.665              ;# NZ / PZ pad arm
sp::rect poly 10.98 1.335 11.22 1.665             ;# NI / PI pad arm
foreach {x net} {0.50 T0 0.98 F0 1.98 F1 2.46 T1 2.94 T2 3.42 F2 4.42 F3 4.90 T3
                 5.38 E3 5.86 E2 6.34 E0 6.82 E1 7.30 ZB 7.78 E0 8.26 E2 8.74 E1
                 9.22 E3 9.98 Z 10.98 ZB} {
    sp::polypad $x 1.50
}
# --- diffusion contacts ---
foreach {x y} {0.26 0.465 0.74 0.50 1.48 0.465 2.22 0.50 2.70 0.465 3.18 0.50
               3.92 0.465 4.66 0.50 5.14 0.465 7.06 0.465
               7.54 0.465 8.02 0.465 8.50 0.465 8.98 0.465 9.46 0.465
               9.98 0.465 10.46 0.465 10.98 0.465 11.46 0.45 11.46 0.80} {
    sp::cut ndiffc $x $y
}
foreach {x y} {0.26 2.85 1.22 2.80 1.74 2.80 2.70 2.85 3.66 2.80 4.18 2.80
               5.14 2.85 7.06 2.80 7.54 2.88 9.98 2.85 10.46 2.72 10.98 2.85
               11.46 2.05 11.46 2.45 11.46 2.85} {
    sp::cut pdiffc $x $y
}
# --- li1 ---
foreach x {0.26 1.48 2.70 3.92 5.14} {                  ;# VGND
    sp::rect locali [expr {$x-0.085}] 0 [expr {$x+0.085}] 0.63
}
foreach x {8.02 8.98 9.98 10.98} {                      ;# VGND (keeper, islands)
    sp::rect locali [expr {$x-0.085}] 0 [expr {$x+0.085}] 0.63
}
foreach x {0.26 2.70 5.14 9.98 10.98} {                 ;# VPWR
    sp::rect locali [expr {$x-0.085}] 2.685 [expr {$x+0.085}] 3.33
}
sp::rect locali 7.455 2.715 7.625 3.33                  ;# VPWR (PK)
foreach x {0.74 2.22 3.18} { sp::lipad $x 0.50 v }       ;# E0 E1 E2 (N)
foreach x {3.66 4.18} { sp::lipad $x 2.80 v }            ;# E2 E3 (P)
# E0: P contact down to the tunnel y 1.92, tunnel to the E0 gate pad; N
# contact down to y 0.90, across to the gap column x 1.48, up to the tunnel
sp::rect locali 1.135 1.835 1.305 2.965
sp::rect locali 1.135 1.835 6.425 2.005
sp::rect locali 0.655 0.335 0.825 0.985
sp::rect locali 0.655 0.815 1.565 0.985
sp::rect locali 1.395 0.815 1.565 2.005
sp::rect locali 6.255 1.335 6.425 2.005
# E1: P contact down to the tunnel y 2.26, tunnel to the E1 gate pad
sp::rect locali 1.655 2.175 1.825 2.965
sp::rect locali 1.515 2.175 6.905 2.345
sp::rect locali 6.735 1.335 6.905 2.345
# E3: N contact up to y 1.08, across to the E3 gate pad
sp::rect locali 4.575 0.335 4.745 1.165
sp::rect locali 4.575 0.995 5.465 1.165
sp::rect locali 5.295 0.995 5.465 1.665
# Z: contact pads
sp::lipad 7.06 0.465 h
sp::lipad 7.06 2.80 v
# k: the three k contacts and a strip over them
foreach x {7.54 8.50 9.46} {
    sp::rect locali [expr {$x-0.085}] 0.30 [expr {$x+0.085}] 0.97
}
sp::rect locali 7.455 0.80 9.545 0.97
# ZB: column over the NZ / PZ drains, east to the NI / PI pad, west to NK / PK
sp::rect locali 10.375 0.30 10.545 2.885
sp::rect locali 10.375 1.415 11.065 1.585
sp::rect locali 7.215 1.835 10.545 2.005
sp::rect locali 7.215 1.335 7.385 2.005
# D: the NI / PI drains
sp::rect locali 11.375 0.285 11.545 3.015
# --- met1 ---
# (no met1 column next to an input pin: the router's via onto a pin needs
# 0.14 of met1 space on both sides; the N-to-P links of the NOR outputs run
# in the two 1 um gaps between pin pairs, x 1.48 / 1.60 and x 3.80)
# E1: N contact -> met1 y 0.50 -> column x 1.60 -> the E1 tunnel (li y 2.26)
sp::via1pad 2.22 0.50 h
sp::rect metal1 1.53 0.43 2.22 0.57
sp::rect metal1 1.53 0.43 1.67 2.26
sp::via1pad 1.60 2.26 v
# E2: N contact on the met1 track y 0.50; P contact -> met1 y 2.80 -> column x 3.80
sp::via1pad 3.18 0.50 h
sp::via1pad 3.66 2.80 h
sp::rect metal1 3.73 0.50 3.87 2.87
sp::rect metal1 3.66 2.73 3.87 2.87
sp::rect metal1 3.18 0.43 5.93 0.57
sp::rect metal1 5.79 0.43 5.93 1.50
sp::via1pad 5.86 1.50 v
# E3
sp::via1pad 4.18 2.80 h
sp::rect metal1 4.18 2.73 5.45 2.87
sp::rect metal1 5.31 1.50 5.45 2.87
sp::via1pad 5.38 1.50 v
# keeper gates
foreach x {6.34 6.82 7.78 8.26 8.74 9.22} { sp::via1pad $x 1.50 v }
sp::rect metal1 6.27 1.035 6.41 1.50                ;# E0 below the pads
sp::rect metal1 6.27 1.035 7.85 1.175
sp::rect metal1 7.71 1.035 7.85 1.50
sp::rect metal1 5.79 0.755 8.33 0.895                ;# E2 below E0
sp::rect metal1 8.19 0.755 8.33 1.50
sp::rect metal1 6.75 1.50 6.89 2.17                ;# E1 above the pads
sp::rect metal1 6.75 2.03 8.81 2.17
sp::rect metal1 8.67 1.50 8.81 2.17
sp::rect metal1 5.31 2.38 9.29 2.52                ;# E3 above E1
sp::rect metal1 9.15 1.50 9.29 2.52
# Z ring
sp::via1pad 7.06 0.50 h
sp::via1pad 7.06 2.80 h
sp::via1pad 9.98 1.50 v
sp::rect metal1 7.06 0.43 10.05 0.57
sp::rect metal1 9.91 0.43 10.05 2.87
sp::rect metal1 7.06 2.73 10.05 2.87
# --- signal pins (li1) ---
set idx 5
foreach {x net} {0.50 T0 0.98 F0 1.98 F1 2.46 T1 2.94 T2 3.42 F2 4.42 F3 4.90 T3} {
    sp::pin $net locali [expr {$x-0.085}] 1.335 [expr {$x+0.085}] 1.665 input signal $idx
    incr idx
}
sp::pin D locali 11.375 2.05 11.545 2.935 output signal $idx
sp::finish spmuller__drcd4_1
