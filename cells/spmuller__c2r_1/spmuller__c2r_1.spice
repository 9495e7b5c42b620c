* spmuller__c2r_1 -- two-input Muller C-element with active-low asynchronous
* reset RESET_B (Q = 0 while RESET_B = 0), non-inverting output Q.
* Written by hand from the circuit (LVS reference), not from the layout.
*
* Core: the c2_1 circuit (classical CMOS Schmitt trigger with its input split
* in two) with a reset device added to each side.
*   pull-down stack  QB -N1(A)- X -N0(B)- Z -NR(RESET_B)- VGND
*   pull-up stack    QB -P1(A)- Y -P0(B)- VPWR
*   reset pull-up    PR: QB to VPWR, gate RESET_B
*   feedback pair    N2: X to A, gate QB        P2: Y to A, gate QB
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
* Feedback to A, not to the rails (no static current).  The feedback
* devices end on the gate input of the stack device next to QB (A: N1 and
* P1), and X / Y are the nodes directly below / above that device.  With N2
* on VPWR and P2 on VGND (the earlier circuit) a hold state with disagreeing
* inputs had a rail-to-rail path: A = 0, B = 1, Q = 0 (QB = 1): VPWR -N2- X
* -N0- Z -NR- VGND, 110 uA at tt; A = 1, B = 0, Q = 1 (QB = 0): VPWR -P0- Y
* -P2- VGND, 54 uA.  Now N2 only conducts when QB is high and then ties X to
* A: if A = 0, N1 is off and X at 0 V draws nothing; if A = 1, X sits near
* A - Vt as before.  Same for P2 (on when QB is low, Y tied to A).  Every
* hold state, also every input state under RESET_B = 0 (NR off, PR on, QB =
* 1, N2 ties X to A, P1/P0/P2 cannot reach VGND), draws leakage only: 0.3 to
* 0.6 nA at tt, below 3.6 nA at ss (schematic, every stable state).  While A
* is 1 (0 on the p side) the feedback still fights the transition exactly as
* before, so with A = B tied the circuit is still the Schmitt trigger.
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
XN2 A QB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP1 QB A Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP2 A QB Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPR QB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XNK QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.8
XPK QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.8
XNI Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
