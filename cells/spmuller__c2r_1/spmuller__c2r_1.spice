* spmuller__c2r_1 -- two-input Muller C-element with active-low asynchronous
* reset RESET_B (Q = 0 while RESET_B = 0), non-inverting output Q.
* Written by hand from the circuit (LVS reference), not from the layout.
*
* Core: the c2_1 circuit (classical CMOS Schmitt trigger with its input split
* in two) with a reset device added to each side.
*   pull-down stack  QB -N1(A)- X -N0(B)- Z -NR(RESET_B)- VGND
*   pull-up stack    QB -P1(A)- Y -P0(B)- VPWR
*   reset pull-up    PR: QB to VPWR, gate RESET_B
*   feedback pair    N2: X to VPWR, gate QB     P2: Y to VGND, gate QB
*   keeper           NK, PK (W 0.42, L 1.8), gate Q, on QB
*   output inverter  NI / PI: QB -> Q
*
* Reset dominates: with RESET_B = 0, NR cuts the set path (so A = B = 1
* cannot pull QB low) and PR holds QB at VPWR, so Q = 0 whatever A, B are.
* PR (1.12/0.15) overpowers the only device that fights it, the weak keeper
* NK (0.42/1.0) when reset is applied with Q = 1.  When RESET_B rises with
* A = B = 1 the set path conducts again and QB falls against the keeper PK
* only: Q rises, exactly the C-element rule with its set condition true
* (the .v re-evaluates on the RESET_B edge and says the same).
* With RESET_B = 1 the cell is the c2_1 C-element: Q rises on A = B = 1,
* falls on A = B = 0, holds otherwise.
*
* The feedback pair sets the hysteresis; it cannot hold QB while the inputs
* disagree (X or Y is left floating), so the keeper makes the cell static.
* NK must lose against the two-PMOS pull-up stack when A = B = 0 clears the
* cell (QB rising from 0 with Q = 1, NK fully on).  L = 1.0 was too strong
* at cold skewed corners: with NK fully on the stack only lifted QB to
* 0.46 V at sf -40 C 1.6 V, 0.72 V at ss -40 C 1.6 V, 0.81 V at sf -40 C
* 1.95 V, against an inverter trip of about 0.8 V.  Both keeper devices
* are therefore L = 1.8 (one poly column, NK and PK share it).  With
* L = 1.8 (this schematic, Q held at the rail so the keeper is fully on):
*   clear, A = B = 0 vs NK:  QB lifted to 1.17 V at sf -40 C 1.6 V (worst;
*     inverter trip 0.67 V there: 0.51 V margin), 1.34 V at ss -40 C 1.6 V
*     (trip 0.74 V), 1.51 V at sf -40 C 1.95 V (trip 0.82 V)
*   set, A = B = RESET_B = 1, three-NMOS stack vs PK: QB pulled to <= 0.034 V at every corner
*     (inverter trip >= 0.67 V)
* PR alone beats NK easily (reset with Q = 1).  Checked at schematic level
* and on the R+C netlist, every transition and the 10 us / static hold:
* tt 25 C 1.8 V, ss 100 C and -40 C 1.6 V, ff -40 C and 100 C 1.95 V, sf and
* fs at -40 C 1.6 V, -40 C 1.95 V and 100 C 1.6 V.
*
* Feedback ratio drawn (interim, as c2_1; to be redesigned with the model):
*   n side beta2/beta0 = (0.42/0.15)/(0.74/0.15) = 0.568
*   p side beta2/beta0 = (0.42/0.15)/(1.12/0.15) = 0.375
.subckt spmuller__c2r_1 A B RESET_B Q VGND VNB VPB VPWR
XNR Z RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN0 X B Z VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN1 QB A X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN2 VPWR QB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP1 QB A Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP2 VGND QB Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPR QB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XNK QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.8
XPK QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.8
XNI Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
