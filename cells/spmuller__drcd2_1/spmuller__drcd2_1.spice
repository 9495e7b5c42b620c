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
*   Keeper split: NK (W 0.42 L 0.15, gate D) next to DB in series with NKR
*     (W 0.42 L 4, gate VPWR, always on) to VGND.  Same weak hold strength as
*     a long keeper, but D sees only the short gate, about 1/13 of the old
*     gate load: faster empty -> done fall, and the reset passes at ss and
*     sf -40 C.  PK (W 0.42 L 0.15, gate D) only fights the two-high NMOS
*     stack.
* Measured at schematic level (design helper's benches, 5 fF load, 0.1 ns
* input slew): hold current 55.6 / 139 uA -> 24 nA at tt; empty -> done fall
* delay at tt 405-482 ps -> 313-368 ps.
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
XNKR k VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4
XPK DB D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNI D DB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI D DB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
.ends
