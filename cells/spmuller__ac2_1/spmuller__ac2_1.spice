* spmuller__ac2_1 -- asymmetric C-element, non-inverting output Q.
* Written by hand from the circuit (LVS reference), not from the layout.
*
* Function: Q rises when A = P = 1, falls when A = M = 0, holds otherwise.
* A acts on both edges, P (plus) only on the rising one, M (minus) only on
* the falling one: P drives only the pull-down stack, M only the pull-up.
*
* Core: the c2_1 Schmitt-trigger C-element with the second input split.
*   pull-down stack  QB -N1(P)- X -N0(A)- VGND    pull-up stack QB -P1(M)- Y -P0(A)- VPWR
*   feedback pair    N2: X to P, gate QB          P2: Y to M, gate QB
* (A, the input common to both stacks, is the rail-side device of each;
* P and M drive the top devices N1, P1, next to QB.)
* No static current: the feedback devices' far terminals are not on the
* rails (as in the first draw, N2 to VPWR and P2 to VGND) but on the gate
* input of the top device of their own stack. In a hold with QB = 1 and
* A = 1, P = 0, N2 used to conduct VPWR -> X -> N0 -> VGND (139 uA at tt);
* now N2 ties X to P = 0, both ends equal. Likewise P2 with QB = 0, A = 0,
* M = 1 (54 uA before). In every hold state each feedback device is off or
* has equal voltages on its two ends. While P = 1 (M = 0) the feedback
* still lifts X (lowers Y) against N0 (P0), so the switching threshold of
* the stack still shifts with QB (Schmitt action).
* Supply current in the 12 stable hold states, schematic at tt 25 C 1.8 V:
*   before 54 uA / 139 uA in the disagreeing states, now <= 0.4 nA in all
*   (measured with a transient per state, /tmp script, not in the repo).
* Q = 0 (QB = 1): QB falls only when A = P = 1 (N0 must first pull X down
* against N2). Q = 1 (QB = 0): QB rises only when A = M = 0. Any other
* input vector leaves QB isolated from one rail by an off device in each
* stack, and a weak long-channel keeper (NK, PK: W 0.42, L 1.8, gate Q)
* holds it: the cell is static.
* Keeper length: NK must lose against the two-PMOS stack when A = M = 0
* (QB rising with Q = 1, NK fully on), PK against the two-NMOS stack when
* A = P = 1.  L = 1.0 was too strong at cold skewed corners (the stack only
* lifted QB to 0.46 V at sf -40 C 1.6 V, 0.72 V at ss -40 C 1.6 V, 0.81 V
* at sf -40 C 1.95 V, inverter trip about 0.8 V), so both keeper devices
* are L = 1.8.  With L = 1.8 (this schematic, Q held at the rail):
*   clear, A = M = 0 vs NK:  QB lifted to 1.17 V at sf -40 C 1.6 V (worst;
*     inverter trip 0.67 V there: 0.51 V margin), 1.34 V at ss -40 C 1.6 V
*     (trip 0.74 V), 1.51 V at sf -40 C 1.95 V (trip 0.82 V)
*   set, A = P = 1 vs PK:    QB pulled to <= 0.022 V at every corner
*     (inverter trip >= 0.67 V)
* Checked at schematic level and on the R+C netlist, every transition and
* the 10 us / static hold: tt 25 C 1.8 V, ss 100 C and -40 C 1.6 V, ff
* -40 C and 100 C 1.95 V, sf and fs at -40 C 1.6 V, -40 C 1.95 V and
* 100 C 1.6 V.
* Output inverter NI/PI drives Q.
*
* Feedback ratio drawn (interim, to be redesigned with the model):
*   n side beta2/beta0 = (0.42/0.15)/(0.74/0.15) = 0.568
*   p side beta2/beta0 = (0.42/0.15)/(1.12/0.15) = 0.375
.subckt spmuller__ac2_1 A M P Q VGND VNB VPB VPWR
XN0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN1 QB P X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN2 P QB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP1 QB M Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP2 M QB Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNK QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.8
XPK QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.8
XNI Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
