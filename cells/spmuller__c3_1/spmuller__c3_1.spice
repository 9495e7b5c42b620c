* spmuller__c3_1 -- three-input Muller C-element, non-inverting output Q.
* Written by hand from the circuit (LVS reference), not from the layout.
*
* Q rises when A = B = C = 1, falls when A = B = C = 0, holds otherwise.
*
* Core: the classical CMOS Schmitt trigger with its input split in three.
*   pull-down stack  QB -N2(C)- n2 -N1(B)- X -N0(A)- VGND
*   pull-up stack    QB -P2(C)- p2 -P1(B)- Y -P0(A)- VPWR
*   feedback pair    NF: n2 to C, gate QB       PF: p2 to C, gate QB
* The feedback pair sits on the node directly under the device next to QB
* (n2 below N2, p2 above P2) and its far terminal is that device's input C,
* not a rail.  Why: with NF on VPWR / PF on VGND (the first version) every
* hold state with disagreeing inputs had a rail-to-rail path through the
* feedback device and the lower stack (e.g. QB = 1, A = 1, B = C = 0:
* VPWR -NF- X -N0- VGND, 120 uA at tt).  Now NF is on only when QB = 1; then
* either C = 1 (n2 is pulled to C's level by NF and to QB by N2, both high,
* and the lower stack is cut off because A and B are not both 1), or C = 0
* (N2 is off and NF ties n2 to C = 0, the same level as anything the lower
* stack can reach, VGND).  Mirror argument for PF.  So no hold state has a
* DC path: only leakage (tests/checks/static.tcl).  While C is 1 (0 for the
* p side) the feedback still fights the falling (rising) QB transition,
* so with tied inputs the core is still a Schmitt trigger.
* The feedback pair cannot hold QB while the inputs disagree (n2 or p2 may
* be cut off from QB), so a weak long-channel keeper (NK, PK: W 0.42,
* L 2.1, gate Q) makes the cell static.  L 2.1, longer than c2_1's 1.8:
* the reset (A = B = C = 0 from Q = 1) is a fight of the 3-high PMOS stack
* against NK; on the R+C extraction at sf -40 C 1.6 V, last input falling,
* Q reaches 0.16 V 2.67 ns after the edge with L 1.8 (the check samples
* at 1.99 ns) and 1.44 ns with L 2.1.  Output inverter NI/PI drives Q.
*
* Feedback ratio drawn (interim, to be redesigned with the model, issue 3):
*   n side beta2/beta0 = (0.42/0.15)/(0.74/0.15) = 0.568
*   p side beta2/beta0 = (0.42/0.15)/(1.25/0.15) = 0.336
.subckt spmuller__c3_1 A B C Q VGND VNB VPB VPWR
XN0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN1 n2 B X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN2 QB C n2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF C QB n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XP1 p2 B Y VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XP2 QB C p2 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF C QB p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNK QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2.1
XPK QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=2.1
XNI Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
.ends
