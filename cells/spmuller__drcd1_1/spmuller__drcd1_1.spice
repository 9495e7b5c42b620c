* spmuller__drcd1_1 -- one-bit dual-rail validity, V = T | F.
* Written by hand from the circuit (LVS reference), not from the layout.
*
* A NOR of the two rails followed by an inverter:
*   VB = NOR(T, F): NMOS NT, NF in parallel from VB to VGND,
*                   PMOS PF, PT in series VB -P(F)- m -P(T)- VPWR
*   V  = NOT VB:    NI / PI.
* T = F = 1 (illegal dual-rail code) gives V = 1, as the .v says.
.subckt spmuller__drcd1_1 F T V VGND VNB VPB VPWR
XNF VB F VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNT VB T VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPF VB F m VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPT m T VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XNI V VB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI V VB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
.ends
