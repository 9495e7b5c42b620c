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
*   feedback  N2: X to Rin, gate QB            P2: Y to Rin, gate QB
*   keeper    NK (W 0.42, L 1.8), PK (W 0.42, L 1.0) from QB to the rails,
*             gate Rout
*   outputs   Rout, Ain, Lt: three inverters from QB (NO*/PO*), so each
*             pin has its own driver and a load on one does not slow the
*             others' inputs (the keeper gate is Rout).
* Feedback far terminals on Rin, not on the rails: Rin gates the stack
* devices next to QB (N1, P1) and X / Y are the nodes just below them.
* With N2 on VPWR and P2 on VGND the pair conducted rail to rail in the
* hold states where Rin and AB disagree (VPWR-N2-X-N0-VGND with Rin = 0,
* AB = 1, QB = 1; VPWR-P0-Y-P2-VGND with Rin = 1, AB = 0, QB = 0): about
* 139 / 54 uA at tt.  Tied to Rin, the feedback device that is on has Rin
* on one end and X (or Y) pulled to Rin's level through N1 (P1) or N0 (P0)
* on the other, or it is off, so no stable state draws static current.
* While Rin is 1 (0 for P2) it still lifts X (pulls Y) against the stack,
* so with Rin = AB tied the core is still the Schmitt trigger.
* NK L = 1.8 (was 1.0): the reset (Rin = 0, Aout = 1 from Rout = 1) is a
* fight of the 2-high PMOS stack against NK; with L 1.0 it failed at ss and
* sf, -40 C, 1.6 V (QB held low, Rout stayed at 1.6 V), as in c2_1.
* PK stays at L 1.0: it restores QB = 1 when Rin+ comes soon after Rout-
* (N1 turns on and shares QB's charge with X, which N2 left at Rin = 0).
* With PK at L 1.8 too, the ring test (tests/checks/lctrl_ring.tcl) failed
* at ss: QB sat near 0.9 V for about 0.7 ns and Lt did not swing fully.
* Feedback ratio drawn (interim, as c2_1):
*   n side beta2/beta0 = (0.42/0.15)/(0.74/0.15) = 0.568
*   p side beta2/beta0 = (0.42/0.15)/(1.12/0.15) = 0.375
.subckt spmuller__lctrl_1 Ain Aout Lt Rin Rout VGND VNB VPB VPWR
XNA AB Aout VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPA AB Aout VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XN0 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN1 QB Rin X VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XN2 Rin QB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y AB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP1 QB Rin Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP2 Rin QB Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNK QB Rout VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.8
XPK QB Rout VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1
XNO1 Rout QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPO1 Rout QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XNO2 Ain QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPO2 Ain QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XNO3 Lt QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPO3 Lt QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
