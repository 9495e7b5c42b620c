* spmuller__c2_1 -- two-input Muller C-element, non-inverting output Q = C(A,B).
* Written by hand from the circuit (LVS reference), not from the layout.
* 18 devices, nfet_01v8 / pfet_01v8, every L = 0.15 (no long-channel device).
*
* Stacks.  QB -N1(A)- X -N0(B)- VGND  and  QB -P1(A)- Y -P0(B)- VPWR.
* Hold path.  A conditional keeper that is part of the same complementary
*   gate: KN1 (X to VGND, gate Q) adds A.Q through N1, KN2-KN3 (QB-W-VGND,
*   gates Q, B) adds B.Q; KP1 (Y to VPWR, gate Q) and KP2-KP3 (QB-V-VPWR,
*   gates Q, B) are the dual.  So QB = !maj(A,B,Q): in every state exactly one
*   of the two networks conducts, and nothing fights when the cell switches.
* Schmitt feedback pair.  N2 (gate QB) from X to FN, P2 (gate QB) from Y to
*   FP, as in the classical six-transistor Schmitt trigger, except that the
*   far terminals are not the rails themselves: FN is fed from VPWR by PF and
*   FP from VGND by NF, both gated by AN = !A (inverter NA/PA).  The current
*   therefore comes from the rails through PF / NF; the pins A and B only
*   drive gates.
* Why no hold state draws static current.  N2 conducts only while QB = 1
*   (Q = 0).  The only Q = 0 hold state with a path from X to VGND is
*   A=0 B=1 (N0 on); there A = 0 makes AN = 1, so PF is off.  In A=1 B=0
*   Q=0, PF is on but X only reaches QB through N1 (no path to VGND: N0 and
*   KN1 are off).  P side, with Q = 1: the only state with a path from Y to
*   VPWR is A=1 B=0 (P0 on); there AN = 0, NF is off.  So no hold state has
*   a chain of conducting devices from VPWR to VGND: leakage only.
*   Floating nodes: only series nodes with no gate on them, isolated by two
*   off devices (like the inner node of a NAND2): X and FN together in
*   A=B=0 Q=0, Y and FP together in A=B=1 Q=1, W, V, FN or FP alone in some
*   others.  QB, Q and AN are driven in every state.
* Why AN gates both feeds, and why AN is skewed low (NA 0.74 / PA 0.42).
*   On a rising input (A=B tied, Q=0) PF must already be on when the cell
*   would otherwise trip, so AN must fall early: a low-threshold inverter.
*   Then the N side always engages and the hysteresis window is at least
*   ViH(N side fed) - ViL(no P feedback); the P side (NF) engages only where
*   AN has risen before the falling trip, which widens the window further at
*   most corners.  A feed that is OFF (not driven to the wrong rail) never
*   shrinks the window.
* Feedback ratio by drawn W/L:  N side beta2/beta0 = (0.84/0.15)/(0.74/0.15)
*   = 1.14 (N2 in series with PF, W 0.84);  P side = (0.42/0.15)/(1.12/0.15)
*   = 0.375 (P2 in series with NF, W 0.42).
* Inputs kept light.  A drives only gates: N1 0.74, P1 1.12, NA 0.74, PA 0.42
*   (3.02 um); B drives only gates: N0 0.74, P0 1.12, KN3 0.42, KP3 0.42
*   (2.70 um).  No diffusion on either pin (the feedback current comes from
*   the rails through PF / NF, not from an input).
* Output inverter NI 0.74 / PI 1.12.
* Width: 11 sites (5.28 um), set by the N row: AN, FN, FP and Q each end a
*   diffusion trail (4 ends, so 2 trails and one break), and 9 gates with 6
*   contacted gaps and 1 uncontacted (W) give at least 4.84 um by the rules
*   before any W-change, over the 4.80 um of 10 sites (drawn: 5.20 um of it).
.subckt spmuller__c2_1 A B Q VGND VNB VPB VPWR
* stacks
XN0 X B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN1 QB A X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XP0 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP1 QB A Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
* conditional keeper, with the stacks QB = !maj(A,B,Q)
XKN1 X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN2 QB Q W VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN3 W B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP1 Y Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKP2 QB Q V VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKP3 V B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* AN = !A, skewed low (strong pull-down)
XNA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* Schmitt feedback pair, each fed from its rail through one device gated by AN
XN2 X QB FN VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPF FN AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 Y QB FP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNF FP AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
XNI Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
