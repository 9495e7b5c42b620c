# spmuller__c3_1 layout generator (own drawing; see the .spice for the circuit)
# Columns from the left: Q | NI/PI (QB) | rails | keeper NK/PK (Q, L = KL) |
# QB | C | n2/p2 | B | A | rails || diffusion break || n2/p2 | NF/PF (QB) | C.
# The feedback pair sits on n2 / p2 (the node under the C device, next to QB)
# and its far terminal is input C (shared li column on the right, joined to
# the C gate by met1 above the QB met1 pad): no static current in any hold state.
# Keeper L 2.1 (see the .spice: 3-high PMOS stack reset at sf -40 C).
set KL 2.1
set d [expr {$KL - 1.57}]          ;# shift of everything right of the keeper
proc r {x} { upvar d d; return [expr {$x + $d}] }
set W [sp::frame spmuller__c3_1 12]
set kl 0.89
set kr [expr {$kl + $KL}]
# --- diffusion ---
# N row y 0.35..1.09 (W 0.74), keeper notch y 0.35..0.77 (W 0.42)
sp::rect ndiff 0.135 0.35 0.815 1.09
sp::rect ndiff 0.815 0.35 [r 2.665] 0.77
sp::rect ndiff [r 2.55] 0.35 [r 4.055] 1.09
# P row y 1.84..3.09 (W 1.25), keeper notch y 2.67..3.09 (W 0.42)
sp::rect pdiff 0.135 1.84 0.815 3.09
sp::rect pdiff 0.815 2.67 [r 2.665] 3.09
sp::rect pdiff [r 2.55] 1.84 [r 4.055] 3.09
# feedback islands (W 0.42)
sp::rect ndiff [r 4.325] 0.67 [r 5.005] 1.09
sp::rect pdiff [r 4.325] 1.84 [r 5.005] 2.26
# --- poly ---
sp::rect poly 0.40 0.22 0.55 3.22                    ;# NI/PI (QB)
sp::rect poly $kl 0.22 $kr 0.90                       ;# NK (Q)
sp::rect poly $kl 2.54 $kr 3.22                       ;# PK (Q)
sp::rect poly 0.97 0.90 1.24 2.54                     ;# keeper neck + Q contact
foreach x {2.80 3.28 3.64} { sp::rect poly [r $x] 0.22 [r [expr {$x+0.15}]] 3.22 }  ;# C B A
sp::rect poly [r 4.59] 0.54 [r 4.74] 2.39             ;# NF/PF (QB)
sp::rect poly [r 4.315] 1.335 [r 4.665] 1.665         ;# NF/PF pad
sp::polypad 0.62 1.50
sp::cut polycont 1.105 1.045
sp::polypad [r 2.815] 1.50
sp::polypad [r 3.295] 1.50
sp::polypad [r 3.775] 1.50
sp::cut polycont [r 4.45] 1.50
# --- diffusion contacts ---
foreach {x y} [list 0.26 0.505 0.26 0.925 0.69 0.505 [r 2.66] 0.505 \
        [r 3.115] 0.88 [r 3.93] 0.505 [r 4.45] 0.88 [r 4.88] 0.88] {
    sp::cut ndiffc $x $y
}
foreach {x y} [list 0.26 2.05 0.26 2.45 0.26 2.85 0.69 2.45 0.69 2.88 [r 2.66] 2.88 \
        [r 3.115] 2.05 [r 3.93] 2.50 [r 3.93] 2.90 [r 4.45] 2.05 [r 4.88] 2.05] {
    sp::cut pdiffc $x $y
}
# --- li1 ---
sp::rect locali 0.175 0.34 0.345 3.015               ;# Q
sp::rect locali 0.175 0.96 1.27 1.13                 ;# Q to keeper gate
sp::rect locali 0.525 0 0.855 0.59                   ;# VGND (NI, NK)
sp::rect locali 0.605 2.285 0.775 3.33               ;# VPWR (PI, PK)
sp::rect locali [r 2.575] 0.34 [r 2.745] 0.875       ;# QB (n)
sp::rect locali [r 2.315] 0.705 [r 2.745] 0.875
sp::rect locali [r 2.575] 2.615 [r 2.745] 3.045      ;# QB (p)
sp::rect locali [r 2.315] 2.615 [r 2.745] 2.785
sp::rect locali [r 2.95] 0.795 [r 4.615] 0.965       ;# n2
sp::rect locali [r 2.95] 1.965 [r 4.615] 2.135       ;# p2
sp::rect locali [r 3.765] 0 [r 4.095] 0.59           ;# VGND (N0)
sp::rect locali [r 3.845] 2.335 [r 4.015] 3.33       ;# VPWR (P0)
sp::lipad [r 4.45] 1.50 v                            ;# QB (NF/PF gate)
sp::rect locali [r 4.795] 0.715 [r 4.965] 2.215      ;# C (NF, PF far terminals)
# --- met1: QB ---
sp::cut mcon [r 2.40] 0.79
sp::cut mcon [r 2.40] 2.70
sp::rect metal1 [r 2.285] 0.645 [r 2.515] 2.845
sp::rect metal1 0.505 1.00 [r 4.565] 1.15
foreach x [list 0.62 [r 4.45]] {
    sp::cut mcon $x 1.50
    sp::rect metal1 [expr {$x-0.115}] 1.00 [expr {$x+0.115}] 1.645
}
# --- met1: C (gate pad to the feedback pair's far terminals) ---
sp::cut mcon [r 2.815] 1.50
sp::rect metal1 [r 2.70] 1.355 [r 2.93] 1.955
sp::rect metal1 [r 2.70] 1.785 [r 4.995] 1.955
sp::cut mcon [r 4.88] 1.87
sp::rect metal1 [r 4.765] 1.725 [r 4.995] 2.015
# --- signal pins (li1) ---
sp::pin A locali [r 3.69] 1.335 [r 3.86] 1.665 input signal 5
sp::pin B locali [r 3.21] 1.335 [r 3.38] 1.665 input signal 6
sp::pin C locali [r 2.73] 1.335 [r 2.90] 1.665 input signal 7
sp::pin Q locali 0.175 1.84 0.345 3.015 output signal 8
sp::finish spmuller__c3_1
