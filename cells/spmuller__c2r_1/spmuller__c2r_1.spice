* spmuller__c2r_1 -- two-input Muller C-element with active-low asynchronous
* reset RESET_B, non-inverting output Q: RESET_B = 0 forces Q = 0 from any
* state (also with A = B = 1); RESET_B = 1 gives Q = C(A,B).
* Written by hand from the circuit (LVS reference), not from the layout.
* 20 devices, nfet_01v8 / pfet_01v8, every L = 0.15 (no long-channel device).
*
* Circuit: the c2_1 circuit plus a reset pair, with the N devices of the
* core ending on Z instead of VGND.
* Stacks.  QB -N1(A)- X -N0(B)- Z  and  QB -P1(A)- Y -P0(B)- VPWR.
* Hold path.  Conditional keeper, part of the same complementary gate:
*   KN1 (X to Z, gate Q), KN2-KN3 (QB-W-Z, gates Q, B); KP1 (Y to VPWR,
*   gate Q), KP2-KP3 (QB-V-VPWR, gates Q, B).  So QB = !maj(A,B,Q): in every
*   state exactly one network conducts, and nothing fights a switching edge.
* Schmitt feedback pair.  N2 (gate QB) from X to FN, P2 (gate QB) from Y to
*   FP; FN is fed from VPWR by PF, FP from VGND by NF, both gated by AN = !A
*   (inverter NA / PA, skewed low), as in c2_1.  The pins drive gates only.
* Reset.  NR (Z to VGND, gate RESET_B) is the rail side of the whole
*   pull-down network (N0, KN1 and KN3 all end on Z); PR (QB to VPWR, gate
*   RESET_B) pulls QB up.  With RESET_B = 0, NR cuts every path from QB to
*   VGND (the stacks and both keeper branches), so no device pulls against
*   PR in any state: the reset does not fight the keeper.  The feedback pair
*   cannot fight it either: N2 only pulls X up (from FN), P2 is off once QB
*   is high.  When RESET_B rises with A = B = 1 the set path N1-N0-NR
*   conducts and Q rises (the C-element's set condition holds); otherwise Q
*   stays 0, a legal C-element state for every other input.
* Why no stable state draws static current.  N2 conducts only while QB = 1
*   (Q = 0).  The only Q = 0 state with a path from X to VGND is A=0 B=1
*   RESET_B=1 (N0, NR on); there A = 0 makes AN = 1, so PF is off.  In A=1
*   B=0 Q=0, PF is on but X only reaches QB through N1 (N0 and KN1 are off).
*   P side, with Q = 1: the only state with a path from Y to VPWR is A=1
*   B=0 (P0 on); there AN = 0, NF is off.  Under reset (QB = 1, Q = 0) NR is
*   off, so X, Z and W reach no rail downwards; PF may lift X (A = 1), but X
*   reaches only Z and QB; P2 is off.  So no state, with RESET_B at 1 or 0,
*   has a chain of conducting devices from VPWR to VGND: leakage only.
*   Floating nodes are gate-less series nodes only (X, Z, W, FN, FP, Y, V in
*   some states); QB, Q and AN are driven in every state.
* Feedback ratio by drawn W/L:  N side beta2/beta0 = (1.00/0.15)/(0.74/0.15)
*   = 1.35 (N2 in series with PF, W 1.00; N0 in series with NR, W 1.00);
*   P side = (0.42/0.15)/(1.12/0.15) = 0.375 (P2 in series with NF, W 0.42).
*   N2 and PF are W 1.00 (c2_1: 0.84): NR in series lifts the falling trip
*   point, and the wider N-side feed keeps the window there.
* Inputs kept light.  A drives only gates: N1 0.74, P1 1.12, NA 0.74, PA 0.42
*   (3.02 um); B: N0 0.74, P0 1.12, KN3 0.42, KP3 0.42 (2.70 um); RESET_B:
*   NR 1.00, PR 1.00 (2.00 um).  No diffusion on any pin.
* Output inverter NI 0.74 / PI 1.12 (c2_1's drive).
* Width: 13 sites (6.24 um), set by the P row: its diffusion graph has six
*   odd nodes (VPWR 7 devices, QB 3 with PR, AN, FN, FP, Q), so 3 trails and
*   2 breaks, and 10 gates need at least 2 x 0.40 (edge 0.135 = half of
*   difftap.3 0.27, + end 0.265 = licon.11 0.055 + licon 0.17 + licon.5a
*   0.04) + 10 x 0.15 + 2 x 0.80 (breaks: 0.265 + difftap.3 0.27 + 0.265)
*   + 0.21 (poly.2, the uncontacted V gap) + 6 x 0.28 (contacted gaps, 2 x
*   licon.11 + 0.17) = 5.79 um, over the 5.76 um of 12 sites.  Splitting PI
*   in two fingers (2 trails, 1 break, 11 gates: 5.70 um) leaves four P
*   widths (1.12, 1.00, 0.56, 0.42) in two trails, so at least two width
*   changes away from the break, each gap 0.325 (poly.7 0.25 + poly.4 0.075)
*   instead of 0.28: 5.79 um again.  The drawn order needs 6.06 um by the
*   same rules (six width-change gaps; drawn: 6.145 um of diffusion span
*   plus edges).
.subckt spmuller__c2r_1 A B RESET_B Q VGND VNB VPB VPWR
* stacks
XN0 X B Z VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN1 QB A X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XP0 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP1 QB A Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
* conditional keeper, with the stacks QB = !maj(A,B,Q)
XKN1 X Q Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN2 QB Q W VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN3 W B Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP1 Y Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKP2 QB Q V VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKP3 V B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* AN = !A, skewed low (strong pull-down)
XNA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* Schmitt feedback pair, each fed from its rail through one device gated by AN
XN2 X QB FN VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPF FN AN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 Y QB FP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNF FP AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* reset pair: NR on the rail side of the whole pull-down network, PR on QB
XNR Z RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPR QB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* output inverter
XNI Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
