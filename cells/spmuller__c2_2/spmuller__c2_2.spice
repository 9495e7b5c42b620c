* spmuller__c2_2 -- two-input Muller C-element, non-inverting output Q,
* double drive (output inverter two fingers, about twice the current of c2_1).
* Written by hand from the circuit (LVS reference), not from the layout.
*
* Core: the classical CMOS Schmitt trigger with its input split in two
* (same circuit as spmuller__c2_1).
*   pull-down stack  QB -N1(A)- X -N0(B)- VGND      pull-up stack QB -P1(A)- Y -P0(B)- VPWR
*   feedback pair    N2: X to A, gate QB            P2: Y to A, gate QB
* The far terminal of each feedback transistor goes to A, the gate input of
* the stack device next to QB (N1 / P1), not to the rail: with N2 on VPWR
* and P2 on VGND the pair conducted rail to rail in the hold states where the
* inputs disagree (A=0 B=1 QB=1: VPWR -N2- X -N0- VGND), 55 / 145 uA at tt.
* On A, in every hold state N2 / P2 is either off or has equal voltages on
* both ends, so there is no static current (under 1 nA at tt in all six hold
* states).  While A is 1 (0 for the p side) the feedback still fights the
* transition, so with A = B tied this is still Fig. 1 of the Schmitt-trigger
* paper (N0 N1 N2 / P0 P1 P2) with the feedback fed from the input.
* The feedback pair sets the hysteresis; it cannot hold QB while the
* inputs disagree (X or Y is left floating), so a weak long-channel keeper
* (NK, PK: W 0.42, L 1.6, gate Q) makes the cell static. L = 1.6 because the
* reset (A = B = 0 from Q = 1) is a fight of the 2-high PMOS stack against NK:
* with NK fully on, the stack lifts QB to 0.54 V (L 1.0) / 0.99 V (L 1.4) /
* 1.17 V (L 1.6) at sf -40 C 1.6 V, 0.92 / 1.28 / 1.34 V at ss -40 C 1.6 V;
* the inverter trips near 0.8 V.  (c2_1 needs L 1.8 for 1.17 V: its stacks
* are narrower.)  L 1.6 fits 10 sites (the diffusion ends 0.155 inside the boundary).
* Output inverter NI/PI drives Q: two fingers each, 2 x 0.74 (n) and
* 2 x 1.12 (p), i.e. twice the c2_1 inverter.  The input stacks grow from
* 0.74 / 1.12 to 0.84 / 1.24 so that the doubled inverter load does not slow
* QB (and with it Q) below c2_1.
*
* Feedback ratio drawn (interim, to be redesigned with the model, issue 3):
*   n side beta2/beta0 = (0.42/0.15)/(0.84/0.15) = 0.500
*   p side beta2/beta0 = (0.42/0.15)/(1.24/0.15) = 0.339
.subckt spmuller__c2_2 A B Q VGND VNB VPB VPWR
XN0 X B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN1 QB A X VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2 A QB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.24 l=0.15
XP1 QB A Y VPB sky130_fd_pr__pfet_01v8 w=1.24 l=0.15
XP2 A QB Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNK QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.6
XPK QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.6
XNI0 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNI1 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI0 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XPI1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
