* spmuller__mutex_1 -- two-way mutual-exclusion element (arbiter) for
* four-phase requests R1, R2 and grants G1, G2 (active high).
* Written by hand from the circuit (LVS reference), not from the layout.
*
* Latch: two cross-coupled NAND2s with active-low grant nodes n1, n2
*   n1 = NAND(R1, n2): PA1 n1-VPWR (R1), PB1 n1-VPWR (n2),
*                      NA1 n1 -(R1)- x1 -(n2)- VGND
*   n2 = NAND(R2, n1): PA2, PB2, NA2 n2 -(R2)- x2 -(n1)- VGND, NB2
* Both requests high: the NAND pair is a bistable latch; if they rise
* close together both n1 and n2 start to fall and the pair can hang in its
* metastable state n1 = n2 (about VDD/2) before it resolves.
*
* Metastability filter (the classic one, drawn in this cell):
*   G1: PF1 from n2 to G1, gate n1;  NF1 from G1 to VGND, gate n1
*   G2: PF2 from n1 to G2, gate n2;  NF2 from G2 to VGND, gate n2
* PF1 conducts only when n2 - n1 exceeds the PMOS threshold |Vtp|; while
* the latch is metastable (n1 = n2) both PF1 and PF2 are off and NF1, NF2
* (gates at about VDD/2) hold G1 and G2 low: no partial pulse. After the
* latch has resolved the winner's grant is pulled to n2 (resp. n1) = VPWR,
* the loser's to VGND by its NMOS: full rail swing, no output buffer
* needed (a grant high is driven through PF and the latch's PMOS PB/PA in
* series). G1 and G2 exclude each other: G1 high needs n2 > n1 + |Vtp|,
* G2 high needs n1 > n2 + |Vtp|.
*
* Ties: the circuit is symmetric; which request wins a simultaneous rise
* is decided by the metastable race (see reports/mutex.md).
.subckt spmuller__mutex_1 G1 G2 R1 R2 VGND VNB VPB VPWR
XPA1 n1 R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XPB1 n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XNA1 n1 R1 x1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNB1 x1 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPA2 n2 R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XPB2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XNA2 n2 R2 x2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNB2 x2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPF1 G1 n1 n2 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XNF1 G1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPF2 G2 n2 n1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XNF2 G2 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
