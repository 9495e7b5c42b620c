# spmuller__ac2_1 layout generator (own drawing; see the .spice for the circuit)
# Columns, left to right: Q | inverter gate QB | rail | keeper (Q, L=1.0) |
# QB | P (n row) / M (p row) split gate | X,Y | A | rail || feedback strip
# (N2 in the n row, P2 in the p row, gate QB). The keeper poly is a bottom
# (n) and a top (p) gate joined by a narrow neck on its left; the space it
# leaves in the middle holds the P and M poly contacts.
set W [sp::frame spmuller__ac2_1 9]
# --- diffusion: n row y 0.30..1.04, keeper notch 0.30..0.72; p row 1.84..2.96, keeper notch 2.54..2.96
sp::rect ndiff 0.135 0.30 0.835 1.04
sp::rect ndiff 0.835 0.30 2.085 0.72
sp::rect ndiff 2.085 0.30 3.215 1.04
sp::rect ndiff 3.485 0.30 4.165 0.72   ;# N2
sp::rect pdiff 0.135 1.84 0.835 2.96
sp::rect pdiff 0.835 2.54 2.085 2.96
sp::rect pdiff 2.085 1.84 3.215 2.96
sp::rect pdiff 3.485 1.84 4.165 2.26   ;# P2
# --- gates ---
sp::rect poly 0.42 0.17 0.57 3.09       ;# QB: inverter
sp::polypad 0.665 1.50
sp::rect poly 1.01 0.17 2.01 0.85       ;# Q: n keeper, L 1.0
sp::rect poly 1.01 2.41 2.01 3.09       ;# Q: p keeper, L 1.0
sp::rect poly 1.01 0.85 1.16 2.41       ;# keeper neck
sp::rect poly 1.01 0.83 1.28 1.16       ;# keeper contact pad
sp::cut polycont 1.145 0.995
sp::rect poly 2.35 0.17 2.50 1.33       ;# P: n stack (upper device)
sp::rect poly 1.84 1.18 2.50 1.33       ;# P jog
sp::rect poly 1.57 1.06 1.84 1.39       ;# P pad
sp::cut polycont 1.705 1.225
sp::rect poly 2.35 1.60 2.50 3.09       ;# M: p stack (upper device)
sp::rect poly 1.69 1.60 2.50 1.76       ;# M jog
sp::rect poly 1.69 1.60 1.84 1.87
sp::rect poly 1.57 1.87 1.84 2.20       ;# M pad
sp::cut polycont 1.705 2.035
sp::rect poly 2.78 0.17 2.93 3.09       ;# A: both stacks (rail-side device)
sp::polypad 2.855 1.50
sp::rect poly 3.75 0.17 3.90 2.39       ;# QB: feedback pair N2/P2
sp::polypad 3.825 1.50
# --- diffusion contacts ---
foreach {x y} {0.28 0.495 0.28 0.885 0.71 0.495 2.21 0.495 2.21 0.885 2.64 0.885 3.07 0.455 3.61 0.535 4.04 0.535} {
    sp::cut ndiffc $x $y
}
foreach {x y} {0.28 2.0 0.28 2.4 0.28 2.8 0.71 2.395 0.71 2.815 2.21 2.395 2.21 2.815 2.64 2.05 3.07 2.815 3.61 2.05 4.04 2.05} {
    sp::cut pdiffc $x $y
}
# --- li1 ---
sp::rect locali 0.195 0.33 0.365 2.965   ;# Q
sp::rect locali 0.195 0.91 1.31 1.08     ;# Q to keeper gate
sp::rect locali 0.625 0 0.795 0.66       ;# VGND
sp::rect locali 0.625 2.23 0.795 3.33    ;# VPWR
sp::rect locali 1.62 1.06 1.79 1.39      ;# P pad
sp::rect locali 1.62 1.87 1.79 2.20      ;# M pad
sp::rect locali 2.125 0.33 2.295 2.98    ;# QB
sp::rect locali 2.475 0.80 4.125 0.97    ;# X
sp::rect locali 3.955 0.37 4.125 0.97    ;# X at N2
sp::rect locali 2.985 0 3.155 0.62       ;# VGND
sp::rect locali 3.445 0.45 3.775 0.62    ;# VPWR (N2 drain)
sp::rect locali 3.155 1.415 3.99 1.585   ;# QB to N2/P2 gate
sp::rect locali 2.475 1.965 3.775 2.135  ;# Y
sp::rect locali 2.985 2.65 3.155 3.33    ;# VPWR
sp::rect locali 3.955 1.885 4.125 2.215  ;# VGND (P2 drain)
# --- met1 ---
sp::cut mcon 0.665 1.50                   ;# QB strap
sp::cut mcon 2.21 1.50
sp::cut mcon 3.24 1.50
sp::rect metal1 0.55 1.355 3.355 1.645
sp::cut mcon 3.61 0.535                   ;# N2 drain to VPWR
sp::rect metal1 3.495 0.39 3.725 3.33
sp::cut mcon 4.04 2.05                    ;# P2 drain to VGND
sp::rect metal1 3.925 0 4.155 2.195
# --- signal pins (li1) ---
sp::pin A locali 2.77 1.335 2.94 1.665 input signal 5
sp::pin P locali 1.62 1.06 1.79 1.39 input signal 6
sp::pin M locali 1.62 1.87 1.79 2.20 input signal 7
sp::pin Q locali 0.195 1.84 0.365 2.965 output signal 8
sp::finish spmuller__ac2_1
