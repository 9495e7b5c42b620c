* spmuller__c2_1 -- two-input Muller C-element, non-inverting output Q.
* Written by hand from the circuit (LVS reference), not from the layout.
*
* Core: the classical CMOS Schmitt trigger with its input split in two.
*   pull-down stack  QB -N1(A)- X -N0(B)- VGND      pull-up stack QB -P1(A)- Y -P0(B)- VPWR
*   feedback pair    N2: X to A, gate QB            P2: Y to A, gate QB
* With A = B tied this is Fig. 1 of the Schmitt-trigger paper (N0 N1 N2 / P0 P1 P2),
* except that the feedback pair's far terminal goes to A (the gate of N1 / P1,
* the stack devices next to QB) instead of VPWR / VGND. With the paper's rails
* the pair conducts rail to rail in the hold states where the inputs disagree
* (A=0 B=1 QB=1: VPWR-N2-X-N0-VGND, 139 uA; A=1 B=0 QB=0: VPWR-P0-Y-P2-VGND,
* 54 uA, tt). Tied to A: N2 is on only with QB = 1, and then either A = 0
* (X is driven to 0 by N2 and, if B = 1, by N0: both ends at 0) or A = 1 (N1
* ties X to QB = 1, N0 is off as B = 0 in that hold state: no path to VGND);
* P2 likewise with the polarities swapped. So no static current in any hold
* state (at most 0.32 nA from VPWR at tt: leakage). While A = 1 (n side) /
* A = 0 (p side) the feedback still lifts X / lowers Y against the stack, so
* with A = B tied the cell is a
* Schmitt trigger (same hysteresis within a few percent).
* The feedback pair sets the hysteresis; it cannot hold QB while the
* inputs disagree (X or Y is left floating), so a weak long-channel keeper
* (NK, PK: W 0.42, L 1.8, gate Q) makes the cell static. L = 1.8 because the
* reset (A = B = 0 from Q = 1) is a fight of the 2-high PMOS stack against NK:
* with NK fully on, the stack lifts QB to 0.46 V (L 1.0) / 1.17 V (L 1.8) at
* sf -40 C 1.6 V, 0.72 / 1.34 V at ss -40 C 1.6 V; the inverter trips near 0.8 V.
* Output inverter NI/PI drives Q.
*
* Feedback ratio drawn (interim, to be redesigned with the model, issue 3):
*   n side beta2/beta0 = (0.42/0.15)/(0.74/0.15) = 0.568
*   p side beta2/beta0 = (0.42/0.15)/(1.12/0.15) = 0.375
.subckt spmuller__c2_1 A B Q VGND VNB VPB VPWR
XN0 X B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN1 QB A X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN2 A QB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP1 QB A Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP2 A QB Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNK QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.8
XPK QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.8
XNI Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
