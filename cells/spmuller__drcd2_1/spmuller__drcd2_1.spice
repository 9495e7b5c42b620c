* spmuller__drcd2_1 -- two-bit dual-rail completion detector, output D.
* Written by hand from the circuit (LVS reference), not from the layout.
*
* D = C(V0, V1) with Vi = Ti | Fi: D rises when both bits are valid, falls
* when both are empty (all four rails low), holds otherwise.  The OR of each
* pair is folded into the C-element stacks (no separate OR gates):
*   pull-down  DB -[T0 || F0]- X -[T1 || F1]- VGND            (NMOS, W 0.74)
*   pull-up    VPWR -P(T1)- Y -P(T0)- p2 -P(F0)- p3 -P(F1)- DB (PMOS, W 1.25)
* Hold path as in the C-element family (spmuller__c2_1, c3_1):
*   Schmitt feedback pair  N2: X to VPWR, gate DB;  P2: Y to VGND, gate DB.
*   As in c3_1 the pair sits on the stack node next to the rail transistor
*   (X between the rail pair T1 || F1 and T0 || F0; Y below P(T1)).
*   Keeper NK / PK, gate D, on DB.  NK has to lose against the four series
*   PMOS (with P2 pulling Y down) when all rails go empty.  Schematic runs:
*   with L = 1.0 it does not (DB stalls near 0.6 V with D high at ff and at
*   sf / fs -40 C 1.95 V; tt takes ~1.5 ns), L = 1.5 still fails at sf -40 C
*   1.95 V, so NK is W 0.42 L 2.0 (worst D fall then ~0.8 ns at sf -40 C).
*   PK only fights the two-high NMOS stack and is minimum length (as in
*   spmuller__c2r_1).
*   Output inverter NI / PI: DB -> D.
* Ti = Fi = 1 (illegal dual-rail code) acts as Vi = 1.
*
* Feedback ratio drawn (interim, to be redesigned with the model):
*   n side beta2/beta0 = (0.42/0.15)/(0.74/0.15) = 0.568 (one device of the
*                        rail pair T1 || F1 on)
*   p side beta2/beta0 = (0.42/0.15)/(1.25/0.15) = 0.336
.subckt spmuller__drcd2_1 D F0 F1 T0 T1 VGND VNB VPB VPWR
XNT1 X T1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF1 X F1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNT0 DB T0 X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF0 DB F0 X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN2 VPWR DB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 Y T1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPT0 p2 T0 Y VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF0 p3 F0 p2 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF1 DB F1 p3 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XP2 VGND DB Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNK DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2
XPK DB D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNI D DB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI D DB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
.ends
