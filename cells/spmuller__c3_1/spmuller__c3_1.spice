* spmuller__c3_1 -- three-input Muller C-element, non-inverting output Q.
* Written by hand from the circuit (LVS reference), not from the layout.
*
* Q rises when A = B = C = 1, falls when A = B = C = 0, holds otherwise.
*
* Core: the classical CMOS Schmitt trigger with its input split in three.
*   pull-down stack  QB -N2(C)- n2 -N1(B)- X -N0(A)- VGND
*   pull-up stack    QB -P2(C)- p2 -P1(B)- Y -P0(A)- VPWR
*   feedback pair    NF: X to VPWR, gate QB     PF: Y to VGND, gate QB
* The feedback pair sits on the stack node next to the rail transistor:
* X between the bottom two NMOS (N0, N1), Y between the top two PMOS
* (P0, P1, counted from VPWR).  n2 / p2 (between the upper two devices of
* each stack) carry no feedback.
* The feedback pair cannot hold QB while the inputs disagree (X or Y may be
* cut off from QB), so a weak long-channel keeper (NK, PK: W 0.42, L 1.0,
* gate Q) makes the cell static.  Output inverter NI/PI drives Q.
*
* Feedback ratio drawn (interim, to be redesigned with the model, issue 3):
*   n side beta2/beta0 = (0.42/0.15)/(0.74/0.15) = 0.568
*   p side beta2/beta0 = (0.42/0.15)/(1.25/0.15) = 0.336
.subckt spmuller__c3_1 A B C Q VGND VNB VPB VPWR
XN0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN1 n2 B X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN2 QB C n2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF VPWR QB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XP1 p2 B Y VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XP2 QB C p2 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF VGND QB Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNK QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.8
XPK QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.8
XNI Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
.ends
