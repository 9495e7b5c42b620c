* spmuller__drcd4_1 -- four-bit dual-rail completion detector, output D.
* Written by hand from the circuit (LVS reference), not from the layout.
*
* D = C(V0, V1, V2, V3) with Vi = Ti | Fi: D rises when all four bits are
* valid, falls when all four are empty (all eight rails low), holds
* otherwise.  Folding each bit's Ti || Fi pair into the C-element stacks as
* drcd2_1 does would give an 8-high PMOS stack, so each bit's *empty*
* signal is formed first (reports/drcd4.md, "The one-cell candidate"):
*   Ei = NOR(Ti, Fi)   NMOS NTi, NFi in parallel (W 0.74),
*                      PMOS PTi - PFi in series from VPWR (W 1.25).
*   Z  = inverting C-element of E0..E3 (= C(V0..V3), the C-element is
*        self-dual):
*        pull-down  Z -[E1]- n3 -[E0]- n2 -[E2]- n1 -[E3]- VGND  (W 0.74)
*        pull-up    Z -[E1]- p3 -[E0]- p2 -[E2]- p1 -[E3]- VPWR  (W 1.25)
*        (stack order as drawn; E1 next to Z).
*   ZB = INV(Z)        NZ W 0.42, PZ W 0.74.
*   Keeper on Z gated by ZB: NK (Z to VGND) and PK (Z to VPWR), W 0.42,
*        L 2.0, i.e. a weak inverter ZB -> Z closing the loop Z -> ZB -> Z.
*   D  = INV(ZB)       NI W 0.74, PI W 1.25.
* Ti = Fi = 1 (illegal code) gives Ei = 0, i.e. acts as Vi = 1.
*
* Static hold: in a hold state (some bits valid, some empty) one device of
* each stack is off, so Z is driven only by the keeper, which agrees with
* it: no DC path.  Every other node (Ei, ZB, D) is a static CMOS gate
* output.  The keeper only fights a stack while Z switches (its L 2.0 keeps
* it weak against the 4-high stacks).  There is no Schmitt feedback pair
* (not a C-element family cell for tests/checks/window.tcl).
* Sizing: the stacks use the row's standard N / P diffusion heights
* (W 0.74 / 1.25, schematic estimate 1.0 / 1.5): the poly contact row
* between the N and P diffusions leaves no room for taller devices.
.subckt spmuller__drcd4_1 D F0 F1 F2 F3 T0 T1 T2 T3 VGND VNB VPB VPWR
XNT0 E0 T0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF0 E0 F0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPT0 a0 T0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF0 E0 F0 a0 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XNT1 E1 T1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF1 E1 F1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPT1 a1 T1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF1 E1 F1 a1 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XNT2 E2 T2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF2 E2 F2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPT2 a2 T2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF2 E2 F2 a2 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XNT3 E3 T3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF3 E3 F3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPT3 a3 T3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF3 E3 F3 a3 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XNE3 n1 E3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNE2 n2 E2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNE0 n3 E0 n2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNE1 Z E1 n3 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPE3 p1 E3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPE2 p2 E2 p1 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPE0 p3 E0 p2 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPE1 Z E1 p3 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XNZ ZB Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPZ ZB Z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
XNK Z ZB k VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKE0 k E0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKE1 k E1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKE2 k E2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKE3 k E3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPK Z ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNI D ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI D ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
.ends
