# spmuller__c2_1 layout generator (own drawing; see the .spice for the circuit)
set W [sp::frame spmuller__c2_1 12]
# --- diffusion (N row y 0.35..1.09, P row y 1.84..2.96; keeper notch) ---
sp::rect ndiff 0.135 0.35 0.935 1.09
sp::rect ndiff 0.935 0.35 2.885 0.77
sp::rect ndiff 2.885 0.35 4.015 1.09
sp::rect ndiff 4.285 0.67 5.345 1.09
sp::rect pdiff 0.135 1.84 0.935 2.96
sp::rect pdiff 0.935 2.54 2.885 2.96
sp::rect pdiff 2.885 1.84 4.015 2.96
sp::rect pdiff 4.285 1.84 5.005 2.26
# --- gates: inverter (QB), keeper (Q, L=1.8), A, B, feedback pair (QB) ---
sp::rect poly 0.42 0.22 0.57 3.09
sp::rect poly 1.01 0.22 2.81 3.09
sp::rect poly 3.15 0.22 3.3 3.09
sp::rect poly 3.58 0.22 3.73 3.09
sp::rect poly 4.57 0.54 4.72 2.39
sp::polypad 0.665 1.50
sp::cut polycont 1.50 1.045
sp::polypad 3.18 1.50
sp::polypad 3.7 1.50
sp::polypad 4.52 1.50
# --- diffusion contacts ---
foreach {x y} {0.28 0.505 0.28 0.925 0.71 0.505 3.01 0.505 3.44 0.88 3.87 0.505 4.43 0.88 5.2 0.88} {
    sp::cut ndiffc $x $y
}
foreach {x y} {0.28 2.0 0.28 2.4 0.28 2.8 0.71 2.35 0.71 2.805 3.01 2.3 3.01 2.805 3.44 1.995 3.87 2.805 4.43 1.995 4.86 1.995} {
    sp::cut pdiffc $x $y
}
# --- li1 ---
sp::rect locali 0.195 0.34 0.365 2.965   ;# Q
sp::rect locali 0.195 0.96 1.665 1.13   ;# Q to keeper gate
sp::rect locali 0.545 0 0.875 0.59   ;# VGND
sp::rect locali 0.625 2.185 0.795 3.33   ;# VPWR
sp::rect locali 2.925 0.34 3.095 1.0   ;# QB (n)
sp::rect locali 2.925 2.135 3.095 2.97   ;# QB (p)
sp::rect locali 3.275 0.795 4.595 0.965   ;# X
sp::rect locali 3.275 1.91 4.595 2.08   ;# Y
sp::rect locali 3.705 0 4.035 0.59   ;# VGND
sp::rect locali 3.705 2.72 4.035 3.33   ;# VPWR
sp::rect locali 5.115 0.715 5.285 2.16   ;# A (N2 far terminal)
sp::rect locali 4.775 1.83 5.285 2.16   ;# A (P2 far terminal)
sp::rect locali 2.6 0.83 3.095 1.0   ;# QB (n) to the strap
sp::rect locali 2.6 2.135 3.095 2.305   ;# QB (p) to the strap
# --- met1: QB ---
sp::cut mcon 2.72 0.915
sp::cut mcon 2.72 2.22
sp::rect metal1 2.605 0.77 2.835 2.37
sp::rect metal1 0.55 1.15 4.635 1.30
sp::cut mcon 0.665 1.50
sp::rect metal1 0.55 1.15 0.78 1.645
sp::cut mcon 4.52 1.50
sp::rect metal1 4.405 1.15 4.635 1.645
# --- met1: A, from its gate pad to the far terminals of N2 and P2 ---
sp::rect locali 3.095 1.335 3.265 1.74
sp::cut mcon 3.18 1.63
sp::rect metal1 3.065 1.485 3.295 2.10
sp::cut mcon 5.2 1.5
sp::rect metal1 5.085 1.355 5.315 2.10
# A's strap at y 1.90: 0.60 of met1 free over the B pin between it and the QB
# strap (y 1.30), room for a router's mcon pad (0.23 or 0.29) with 0.14 on
# both sides (at y 1.80 the gap was 0.50 and OpenROAD found no access point
# for B in a placed block)
sp::rect metal1 3.065 1.90 5.315 2.10
# --- signal pins (li1) ---
sp::pin A locali 3.095 1.335 3.265 1.665 input signal 5
sp::pin B locali 3.615 1.335 3.785 1.665 input signal 6
sp::pin Q locali 0.195 1.84 0.365 2.965 output signal 7
sp::finish spmuller__c2_1
