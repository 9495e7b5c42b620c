# spmuller__c2_2 layout generator (own drawing; see the .spice for the circuit)
# One diffusion strip per row, every gate stripe shared by the N and P row:
#   contact  c1    B    c2    S2   c3   S3   c4    K(L=1.6) c5    A    c6    S6   c7
#   N row    X   N0   VGND  NI   Q    NI   VGND  NK       QB   N1    X   N2   A
#   P row    Y   P0   VPWR  PI   Q    PI   VPWR  PK       QB   P1    Y   P2   A
# The end pair (N2 drain, P2 source) goes to input A (no static current, see
# the .spice).  Both end contacts sit at c7; the S6 poly contact (QB) in the
# middle band keeps li from joining them, so they meet on a met1 column at c7,
# and A reaches that column on met1 from its poly contact (over the S6 li).
# Q and QB cross the middle band as li loops (track L y 1.025..1.195, track H
# y 1.705..1.875) around the poly contacts of the inverter gates (at c3) and
# of A.  X and Y run on met1 (rows), QB on met1 in the middle band.  Where
# the diffusion width changes (c2, c4, c5, c6) the wide part reaches 0.25
# past its gate (poly.7) and stays 0.075 from the next poly.  QB reaches the
# S6 contact on track L.
# Width: 10 sites (4.80).  The keeper gate is L 1.6 (cold-corner reset, see
# the .spice); the right diffusion edge is at 4.645, 0.155 inside the boundary.
set W [sp::frame spmuller__c2_2 10]
# contact (c*) and gate left-edge (g*) x positions
set c1 0.26;  set gB 0.40
set c2 0.715; set gS2 0.875
set c3 1.165; set gS3 1.305
set c4 1.60;  set gK 1.80      ;# keeper gate 1.80..3.40
set LK 1.6
set c5 3.60;  set gA 3.74
set c6 4.03;  set gS6 4.23
set c7 4.52
set xA [expr {$gA+0.075}]       ;# A poly contact
# --- N diffusion: stacks W 0.84 (y 0.25..1.09), inverter 0.74, keeper / N2 0.42 ---
sp::rect ndiff 0.135 0.25 0.80 1.09      ;# B stack (N0)
sp::rect ndiff 0.59 0.35 1.725 1.09      ;# inverter fingers
sp::rect ndiff 1.47 0.35 [expr {$c5+0.125}] 0.77     ;# keeper NK
sp::rect ndiff [expr {$gK+$LK+0.075}] 0.25 [expr {$c6+0.125}] 1.09   ;# A stack (N1)
sp::rect ndiff [expr {$c6-0.085}] 0.25 [expr {$c7+0.125}] 0.67       ;# feedback N2
# --- P diffusion: stacks W 1.24 (y 1.84..3.08), inverter 1.12, keeper / P2 0.42 ---
sp::rect pdiff 0.135 1.84 0.80 3.08      ;# B stack (P0)
sp::rect pdiff 0.59 1.84 1.725 2.96      ;# inverter fingers
sp::rect pdiff 1.47 2.20 [expr {$c5+0.125}] 2.62     ;# keeper PK
sp::rect pdiff [expr {$gK+$LK+0.075}] 1.84 [expr {$c6+0.125}] 3.08   ;# A stack (P1)
sp::rect pdiff [expr {$c6-0.085}] 2.20 [expr {$c7+0.125}] 2.62       ;# feedback P2
# --- gates ---
sp::rect poly $gB 0.12 [expr {$gB+0.15}] 3.21               ;# B
sp::rect poly $gS2 0.22 [expr {$gS2+0.15}] 3.09             ;# S2 (QB)
sp::rect poly $gS3 0.22 [expr {$gS3+0.15}] 3.09             ;# S3 (QB)
sp::rect poly $gS2 1.285 [expr {$gS3+0.15}] 1.615           ;# S2-S3 bar
sp::rect poly $gK 0.22 [expr {$gK+$LK}] 2.75                ;# K (Q), L = 1.6
sp::rect poly $gA 0.12 [expr {$gA+0.15}] 3.21               ;# A
sp::rect poly $gS6 0.12 [expr {$gS6+0.15}] 2.75             ;# S6 (QB)
# --- poly contacts (middle band, centre y 1.45) ---
proc pc {x dir} {
    sp::rect poly [expr {$x-0.135}] 1.285 [expr {$x+0.135}] 1.615
    sp::cut polycont $x 1.45
    sp::lipad $x 1.45 $dir
}
set xS6 [expr {$gS6+0.075}]
pc 0.475 v      ;# B
pc $c3 h        ;# S2/S3 (QB)
pc 2.13 h       ;# K (Q)
pc $xA h        ;# A
pc $xS6 v       ;# S6 (QB)
# --- diffusion contacts ---
foreach {x y} [list $c1 0.50 $c1 0.84  $c2 0.50 $c2 0.84  $c3 0.50 $c3 0.84  $c4 0.50 \
                    $c5 0.55 $c5 0.89  $c6 0.50  $c7 0.46] {
    sp::cut ndiffc $x $y
}
foreach {x y} [list $c1 2.07 $c1 2.41 $c1 2.75  $c2 2.13 $c2 2.47 $c2 2.81 \
                    $c3 2.00 $c3 2.34 $c3 2.68  $c4 2.41 $c4 2.75  $c5 2.07 $c5 2.41 $c5 2.75 \
                    $c6 2.07 $c6 2.41 $c6 2.75  $c7 2.41] {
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
col $c7 0.295 0.755                      ;# A (N2 drain), up to its mcon
sp::lipad $c7 2.41 v                     ;# A (P2 source)
# Q loop around the S2/S3 poly contact, stub to the keeper gate contact
col $c3 0.335 1.195                      ;# N side riser
sp::rect locali [expr {$c3-0.085}] 1.025 [expr {$c4+0.085}] 1.195   ;# track L
col $c4 1.025 1.875                      ;# loop at c4
sp::rect locali [expr {$c3-0.085}] 1.705 [expr {$c4+0.085}] 1.875   ;# track H
col $c3 1.705 2.845                      ;# P side riser
sp::rect locali $c4 1.365 2.13 1.535     ;# stub to the K contact
# QB loop around the A poly contact (left over the keeper gate), on to S6 on track L
set xq [expr {$c5-0.40}]
col $c5 0.385 1.195                      ;# N side riser
sp::rect locali [expr {$xq-0.085}] 1.025 [expr {$xS6+0.085}] 1.195  ;# track L, on to S6
col $xq 1.025 1.875                      ;# loop over K
sp::rect locali [expr {$xq-0.085}] 1.705 [expr {$c5+0.085}] 1.875   ;# track H
col $c5 1.705 2.915                      ;# P side riser
col $xS6 1.025 1.45                      ;# stub to the S6 contact
# --- met1 ---
foreach {x y} [list $c1 0.50 $c6 0.50 $c1 2.41 $c6 2.41 $c3 1.45 $xq 1.45 $xA 1.45 $c7 0.67 $c7 2.41] {
    sp::cut mcon $x $y
}
# X, Y, QB and A: 0.14 wide lines between mcon pads (less wiring capacitance)
foreach {x y} [list $c1 0.50 $c6 0.50 $c1 2.41 $c6 2.41 $c3 1.45 $xq 1.45 $xA 1.45] {
    sp::rect metal1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
sp::rect metal1 $c1 0.43 $c6 0.57                                 ;# X
sp::rect metal1 $c1 2.34 $c6 2.48                                 ;# Y
sp::rect metal1 $c3 1.38 $xq 1.52                                 ;# QB
sp::rect metal1 $xA 1.38 $c7 1.52                                 ;# A to the end column
sp::rect metal1 [expr {$c7-0.115}] 0.525 [expr {$c7+0.115}] 2.555 ;# A: N2 drain to P2 source
# --- signal pins (li1) ---
sp::pin A locali [expr {$xA-0.165}] 1.365 [expr {$xA+0.165}] 1.535 input signal 5
sp::pin B locali 0.39 1.285 0.56 1.615 input signal 6
sp::pin Q locali [expr {$c3-0.085}] 1.705 [expr {$c3+0.085}] 2.845 output signal 7
sp::finish spmuller__c2_2
