* spmuller__lctrl_1 -- simple four-phase latch controller (Furber and Day's
* "simple" control: one C-element), for normally transparent latches.
* Written by hand from the circuit (LVS reference), not from the layout.
*
* Protocol: Rout = Ain = Lt = C(Rin, not Aout).  Lt = 1 closes the latch
* (hold), Lt = 0 makes it transparent: connect Lt to an active-low latch
* enable (e.g. GATE_N of a transparent-low D latch).  The latch closes
* together with Rout+ / Ain+ and reopens only when the downstream stage has
* acknowledged (Aout+) and the upstream request has gone (Rin-).
*
* Signal transition graph (environment arcs marked *):
*   Rin+ -> Lt+     Aout- -> Lt+      (Lt+ is Rout+ and Ain+: one output event)
*   Ain+ -> Rin- *  Rout+ -> Aout+ *
*   Rin- -> Lt-     Aout+ -> Lt-      (Lt- is Rout- and Ain-)
*   Ain- -> Rin+ *  Rout- -> Aout- *
*   initial marking: Rin = Aout = 0, Lt = Rout = Ain = 0, tokens on
*   Ain- -> Rin+ and Rout- -> Aout- (Aout- already done: Lt+ waits for Rin+).
*
* Circuit (c2_1's C-element with B = not Aout, three output inverters):
*   NA/PA     AB = not Aout
*   stacks    QB -N1(Rin)- X -N0(AB)- VGND     QB -P1(Rin)- Y -P0(AB)- VPWR
*   feedback  N2: X to VPWR, gate QB           P2: Y to VGND, gate QB
*   keeper    NK, PK (W 0.42, L 1.0) from QB to the rails, gate Rout
*   outputs   Rout, Ain, Lt: three inverters from QB (NO*/PO*), so each
*             pin has its own driver and a load on one does not slow the
*             others' inputs (the keeper gate is Rout).
* Feedback ratio drawn (interim, as c2_1):
*   n side beta2/beta0 = (0.42/0.15)/(0.74/0.15) = 0.568
*   p side beta2/beta0 = (0.42/0.15)/(1.12/0.15) = 0.375
.subckt spmuller__lctrl_1 Ain Aout Lt Rin Rout VGND VNB VPB VPWR
XNA AB Aout VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPA AB Aout VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XN0 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN1 QB Rin X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN2 VPWR QB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y AB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP1 QB Rin Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP2 VGND QB Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNK QB Rout VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XPK QB Rout VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1
XNO1 Rout QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPO1 Rout QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XNO2 Ain QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPO2 Ain QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XNO3 Lt QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPO3 Lt QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
