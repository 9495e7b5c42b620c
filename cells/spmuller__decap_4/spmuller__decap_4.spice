* spmuller__decap_4 -- decoupling capacitor: an NMOS with its gate on VPWR over a
* VGND channel, and a PMOS with its gate on VGND over a VPWR channel.
.subckt spmuller__decap_4 VGND VNB VPB VPWR
XN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.8
XP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.8
.ends
