# spmuller__c2_2 layout generator (own drawing; see the .spice for the circuit)
# One diffusion strip per row, every gate stripe shared by the N and P row:
#   contact  c1    B    c2    S2   c3   S3   c4    K(L=1)  c5    A    c6    S6   c7
#   N row    X   N0   VGND  NI   Q    NI   VGND  NK      QB   N1    X   N2   VPWR
#   P row    Y   P0   VPWR  PI   Q    PI   VPWR  PK      QB   P1    Y   P2   VGND
# The end pair (N2 drain on VPWR, P2 source on VGND) is split: the P2 contact
# (c7p) goes down to the VGND rail on met1, the N2 contact (c7n, further
# right) up to VPWR on li.  Q and QB cross the middle band as li loops
# (track L y 1.025..1.195, track H y 1.705..1.875) around the poly contacts
# of the inverter gates (at c3) and of A.  X and Y run on met1 (rows),
# QB on met1 in the middle band.  Where the diffusion width changes (c2, c4,
# c5, c6) the wide part reaches 0.25 past its gate (poly.7) and stays 0.075
# from the next poly.  QB reaches the S6 contact on track L.
# Width: 10 sites.  Shared-gate strip minimum ~3.95 um, +0.34 for the split
# end pair, +4 x 0.045 for the width steps; 9 sites (4.32) does not fit.
set W [sp::frame spmuller__c2_2 10]
# contact (c*) and gate left-edge (g*) x positions
set c1 0.26;  set gB 0.40
set c2 0.715; set gS2 0.875
set c3 1.165; set gS3 1.305
set c4 1.60;  set gK 1.80      ;# keeper gate 1.80..2.80
set c5 3.00;  set gA 3.14
set c6 3.43;  set gS6 3.63
set c7p 3.92; set c7n 4.26
# --- N diffusion: stacks W 0.84 (y 0.25..1.09), inverter 0.74, keeper / N2 0.42 ---
sp::rect ndiff 0.135 0.25 0.80 1.09      ;# B stack (N0)
sp::rect ndiff 0.59 0.35 1.725 1.09      ;# inverter fingers
sp::rect ndiff 1.47 0.35 3.125 0.77      ;# keeper NK
sp::rect ndiff 2.875 0.25 3.555 1.09     ;# A stack (N1)
sp::rect ndiff 3.345 0.25 4.385 0.67     ;# feedback N2
# --- P diffusion: stacks W 1.24 (y 1.84..3.08), inverter 1.12, keeper / P2 0.42 ---
sp::rect pdiff 0.135 1.84 0.80 3.08      ;# B stack (P0)
sp::rect pdiff 0.59 1.84 1.725 2.96      ;# inverter fingers
sp::rect pdiff 1.47 2.20 3.125 2.62      ;# keeper PK
sp::rect pdiff 2.875 1.84 3.555 3.08     ;# A stack (P1)
sp::rect pdiff 3.345 2.20 4.045 2.62     ;# feedback P2
# --- gates ---
sp::rect poly $gB 0.12 [expr {$gB+0.15}] 3.21               ;# B
sp::rect poly $gS2 0.22 [expr {$gS2+0.15}] 3.09             ;# S2 (QB)
sp::rect poly $gS3 0.22 [expr {$gS3+0.15}] 3.09             ;# S3 (QB)
sp::rect poly $gS2 1.285 [expr {$gS3+0.15}] 1.615           ;# S2-S3 bar
sp::rect poly $gK 0.22 [expr {$gK+1.0}] 2.75                ;# K (Q), L = 1.0
sp::rect poly $gA 0.12 [expr {$gA+0.15}] 3.21               ;# A
sp::rect poly $gS6 0.12 [expr {$gS6+0.15}] 2.75             ;# S6 (QB)
# --- poly contacts (middle band, centre y 1.45) ---
proc pc {x dir} {
    sp::rect poly [expr {$x-0.135}] 1.285 [expr {$x+0.135}] 1.615
    sp::cut polycont $x 1.45
    sp::lipad $x 1.45 $dir
}
pc 0.475 v      ;# B
pc $c3 h        ;# S2/S3 (QB)
pc 2.13 h       ;# K (Q)
pc 3.215 h      ;# A
pc 3.705 v      ;# S6 (QB)
# --- diffusion contacts ---
foreach {x y} [list $c1 0.50 $c1 0.84  $c2 0.50 $c2 0.84  $c3 0.50 $c3 0.84  $c4 0.50 \
                    $c5 0.55 $c5 0.89  $c6 0.50  $c7n 0.46] {
    sp::cut ndiffc $x $y
}
foreach {x y} [list $c1 2.07 $c1 2.41 $c1 2.75  $c2 2.13 $c2 2.47 $c2 2.81 \
                    $c3 2.00 $c3 2.34 $c3 2.68  $c4 2.41 $c4 2.75  $c5 2.07 $c5 2.41 $c5 2.75 \
                    $c6 2.07 $c6 2.41 $c6 2.75  $c7p 2.41] {
    sp::cut pdiffc $x $y
}
# --- li1 ---
proc col {x y1 y2} { sp::rect locali [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2 }
col $c1 0.335 1.005                      ;# X
col $c6 0.335 0.665                      ;# X
col $c1 1.905 2.915                      ;# Y
col $c6 1.905 2.915                      ;# Y
col $c2 0 1.005                          ;# VGND
col $c4 0 0.665                          ;# VGND
col $c2 1.965 3.33                       ;# VPWR
col $c4 2.245 3.33                       ;# VPWR
col $c7n 0.295 3.33                      ;# VPWR (N2 drain)
sp::lipad $c7p 2.41 v                    ;# VGND (P2 source), met1 below
# Q loop around the S2/S3 poly contact, stub to the keeper gate contact
col $c3 0.335 1.195                      ;# N side riser
sp::rect locali [expr {$c3-0.085}] 1.025 [expr {$c4+0.085}] 1.195   ;# track L
col $c4 1.025 1.875                      ;# loop at c4
sp::rect locali [expr {$c3-0.085}] 1.705 [expr {$c4+0.085}] 1.875   ;# track H
col $c3 1.705 2.845                      ;# P side riser
sp::rect locali $c4 1.365 2.13 1.535     ;# stub to the K contact
# QB loop around the A poly contact (left over the keeper gate), on to S6 on track L
set xq 2.60
col $c5 0.385 1.195                      ;# N side riser
sp::rect locali [expr {$xq-0.085}] 1.025 3.79 1.195                 ;# track L, on to S6
col $xq 1.025 1.875                      ;# loop over K
sp::rect locali [expr {$xq-0.085}] 1.705 [expr {$c5+0.085}] 1.875   ;# track H
col $c5 1.705 2.915                      ;# P side riser
col 3.705 1.025 1.45                      ;# stub to the S6 contact
# --- met1 ---
foreach {x y} [list $c1 0.50 $c6 0.50 $c1 2.41 $c6 2.41 $c3 1.45 $xq 1.45 $c7p 2.41] {
    sp::cut mcon $x $y
}
# X, Y and QB: 0.14 wide lines between mcon pads (less wiring capacitance)
foreach {x y} [list $c1 0.50 $c6 0.50 $c1 2.41 $c6 2.41 $c3 1.45 $xq 1.45] {
    sp::rect metal1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
sp::rect metal1 $c1 0.43 $c6 0.57                                 ;# X
sp::rect metal1 $c1 2.34 $c6 2.48                                 ;# Y
sp::rect metal1 $c3 1.38 $xq 1.52                                 ;# QB
sp::rect metal1 [expr {$c7p-0.115}] 0 [expr {$c7p+0.115}] 2.555   ;# VGND (P2 source)
# --- signal pins (li1) ---
sp::pin A locali 3.05 1.365 3.38 1.535 input signal 5
sp::pin B locali 0.39 1.285 0.56 1.615 input signal 6
sp::pin Q locali [expr {$c3-0.085}] 1.705 [expr {$c3+0.085}] 2.845 output signal 7
sp::finish spmuller__c2_2
