# spmuller__c2_1 layout generator (own drawing; see the .spice for the circuit)
set W [sp::frame spmuller__c2_1 10]
# --- diffusion (N row y 0.35..1.09, P row y 1.84..2.96; keeper notch) ---
sp::rect ndiff 0.135 0.35 0.935 1.09
sp::rect ndiff 0.935 0.35 2.085 0.77
sp::rect ndiff 2.085 0.35 3.215 1.09
sp::rect ndiff 3.485 0.67 4.545 1.09
sp::rect pdiff 0.135 1.84 0.935 2.96
sp::rect pdiff 0.935 2.54 2.085 2.96
sp::rect pdiff 2.085 1.84 3.215 2.96
sp::rect pdiff 3.485 1.84 4.205 2.26
# --- gates: inverter (QB), keeper (Q, L=1.0), A, B, feedback pair (QB) ---
sp::rect poly 0.42 0.22 0.57 3.09
sp::rect poly 1.01 0.22 2.01 3.09
sp::rect poly 2.35 0.22 2.50 3.09
sp::rect poly 2.78 0.22 2.93 3.09
sp::rect poly 3.77 0.54 3.92 2.39
sp::polypad 0.665 1.50
sp::cut polycont 1.50 1.045
sp::polypad 2.38 1.50
sp::polypad 2.90 1.50
sp::polypad 3.72 1.50
# --- diffusion contacts ---
foreach {x y} {0.28 0.505 0.28 0.925 0.71 0.505 2.21 0.505 2.64 0.88 3.07 0.505 3.63 0.88 4.40 0.88} {
    sp::cut ndiffc $x $y
}
foreach {x y} {0.28 2.0 0.28 2.4 0.28 2.8 0.71 2.35 0.71 2.805 2.21 2.3 2.21 2.805 2.64 1.995 3.07 2.805 3.63 1.995 4.06 1.995} {
    sp::cut pdiffc $x $y
}
# --- li1 ---
sp::rect locali 0.195 0.34 0.365 2.965   ;# Q
sp::rect locali 0.195 0.96 1.665 1.13    ;# Q to keeper gate
sp::rect locali 0.545 0 0.875 0.59       ;# VGND
sp::rect locali 0.625 2.185 0.795 3.33    ;# VPWR
sp::rect locali 2.125 0.34 2.295 1.0     ;# QB (n)
sp::rect locali 2.125 2.135 2.295 2.97   ;# QB (p)
sp::rect locali 2.475 0.795 3.795 0.965  ;# X
sp::rect locali 2.475 1.91 3.795 2.08    ;# Y
sp::rect locali 2.905 0 3.235 0.59       ;# VGND
sp::rect locali 2.905 2.72 3.235 3.33    ;# VPWR
sp::rect locali 3.975 0 4.145 2.16       ;# VGND (P2 source)
sp::rect locali 4.315 0.715 4.485 3.33   ;# VPWR (N2 drain)
# --- met1: QB ---
sp::cut mcon 2.21 0.915
sp::cut mcon 2.21 2.30
sp::rect metal1 2.095 0.77 2.325 2.445
sp::rect metal1 0.55 1.15 3.835 1.30
sp::cut mcon 0.665 1.50
sp::rect metal1 0.55 1.15 0.78 1.645
sp::cut mcon 3.72 1.50
sp::rect metal1 3.605 1.15 3.835 1.645
# --- signal pins (li1) ---
sp::pin A locali 2.295 1.335 2.465 1.665 input signal 5
sp::pin B locali 2.815 1.335 2.985 1.665 input signal 6
sp::pin Q locali 0.195 1.84 0.365 2.965 output signal 7
sp::finish spmuller__c2_1
