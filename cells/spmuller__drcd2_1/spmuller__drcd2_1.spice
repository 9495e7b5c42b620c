* spmuller__drcd2_1 -- two-bit dual-rail completion detector, output D.
* Written by hand from the circuit (LVS reference), not from the layout.
*
* D = C(V0, V1) with Vi = Ti | Fi: D rises when both bits are valid, falls
* when both are empty (all four rails low), holds otherwise.  The OR of each
* pair is folded into the C-element stacks (no separate OR gates):
*   pull-down  DB -[T0 || F0]- X -[T1 || F1]- VGND            (NMOS, W 0.74)
*   pull-up    VPWR -P(T1)- Y -P(T0)- p2 -P(F0)- p3 -P(F1)- DB (PMOS, W 1.25)
* Output inverter NI / PI: DB -> D.  Ti = Fi = 1 (illegal code) acts as Vi = 1.
*
* Hold path, redesigned so that no hold state draws static current.  The
* previous circuit had the Schmitt pair on the rails (N2: X to VPWR, P2: Y to
* VGND, gate DB); in a hold state with one bit valid, the conducting rail-side
* device fought the feedback device (schematic, tt: 55.6 uA and 139 uA in the
* hold states), and the keeper NK (W 0.42 L 2, gate D, DB to VGND) loaded D
* so much that the empty -> done fall was slow and the cold-corner reset
* (ss / sf at -40 C) failed.
*   N side: N2 (gate DB) joins X to node m; m is pulled up from VPWR by two
*     nfets gated T0 (NT0f) and F0 (NF0f), so m carries T0 | F0 (less one Vt)
*     and floats when both are 0.  Whenever N2 conducts (DB high), X and m
*     are both at T0 | F0 level or m floats: no DC path.  (N2 straight to T0
*     is not static-free: T0 = 0, F0 = 1, T1 = F1 = 0, D = 0 gives
*     VPWR-PK-DB-NF0-X-N2-T0, 53 uA.)
*   P side: P2 (gate DB) joins p3 (the node under the DB-side pfet P(F1)) to
*     F1, the gate of P(F1): P2 only conducts with DB low, and then its ends
*     are both at F1's level or P(F1) is off.
*   Conditional keeper: NK (W 0.42 L 0.15, gate D) joins DB to node k, and
*     k goes to VGND through four parallel minimum nfets gated T0, F0, T1,
*     F1 (KT0 KF0 KT1 KF1, W 0.42 L 0.15).  The keeper only has to hold DB
*     low in the D = 1 hold states, and each of those has at least one input
*     high (D = 1 with all four inputs low is not a hold state: it is the
*     reset, the cell switches).  In the reset itself (all inputs 0, the
*     4-pfet stack pulling DB up) the keeper path is cut, so the stack no
*     longer fights it; the previous always-on long device (NKR, L 4, gate
*     VPWR, about 8 sites) that weakened the keeper for the cold-corner
*     reset (ss / sf at -40 C, 1.6 V) is gone.  No static path: k reaches
*     only DB (through NK) and VGND.  PK (W 0.42 L 0.15, gate D) only fights
*     the two-high NMOS stack.
* Measured (empty -> done fall of D, 5 fF load, 0.1 ns input slew,
* /tmp/drcd/tb.py on the extracted R+C netlist, three falls in the
* sequence): tt 407 / 348 / 427 ps (the 21-site NKR version: 438 / 498 /
* 517 ps); ss -40 C 697 / 614 / 733 ps; sf -40 C 661 / 566 / 689 ps.
* Static check (tests/checks/static.tcl, 22 hold pairs): worst 369 pA at tt,
* 1.97 nA at ss.  Width 18 sites (was 21).
.subckt spmuller__drcd2_1 D F0 F1 T0 T1 VGND VNB VPB VPWR
XNT1 X T1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF1 X F1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNT0 DB T0 X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF0 DB F0 X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN2 m DB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNT0f m T0 VPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNF0f m F0 VPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 Y T1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPT0 p2 T0 Y VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF0 p3 F0 p2 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF1 DB F1 p3 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XP2 F1 DB p3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNK DB D k VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKT0 k T0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKF0 k F0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKT1 k T1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKF1 k F1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPK DB D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNI D DB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI D DB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
.ends
