* WORK IN PROGRESS (issue 26), not a library cell: the schematic of the
* redrawn spmuller__c2_2 (double drive), from two schematic studies of
* session 7 by helpers (benches not in the repository; figures below are
* theirs, on a schematic with a wiring stand-in of 0.5 fF per internal node
* and 1 fF on QB and Q, sky130A models, ngspice 45).  No layout yet.
* Circuit: c2_1's (cells/spmuller__c2_1/spmuller__c2_1.spice: stacks,
* conditional keeper QB = !maj(A,B,Q), Schmitt pair N2 / P2 fed from the
* rails by PF / NF gated by AN = !A) with a second output-inverter finger
* and wider devices.  Every PMOS W <= 1.25: the first study's P0 / P1 W 1.50
* cannot be drawn in the 3.33 um row (p diffusion between y 1.84 and 3.195,
* at most 1.355 um); fingers would cost about 2 sites.
* Feedback ratio by drawn W/L: N 1.14/1.00 = 1.14, P 0.47/1.25 = 0.376.
* Inputs: A drives 3.41 um of gate, B 3.23 um; no diffusion on a pin.
* Figures (tt, 0.1 ns, 10 fF): slower edge 199.4 ps (Q fall, B last; the
* kit's maj3_2 estimated at 201 ps on the same bench, 249.5 ps in its
* Liberty), energy 39.74 fJ, pin A 4.54 / B 4.01 fF (max over states, 10 and
* 80 fF, 0.03 and 0.3 ns, tt ss ff), window nominal min 407 mV over 10
* corners, Monte Carlo 200 samples at ss / ss -40 C / fs 100 C min 301 / 253
* / 262 mV (100 us ramp, 20 ns step), hold states leakage only, drive 2.0 x
* c2_1 by transition slope.  Not met: it is slower than c2_1 (178.2 ps at
* 5 fF, 197.3 ps at 10 fF).  Width estimated at 12 sites (goal 11): ten
* gate columns and one diffusion break.  Keeper PMOS 0.56 (with 0.42 the ss
* -40 C Monte Carlo minimum is 205 mV: an early trip before AN turns PF on).
.subckt spmuller__c2_2 A B Q VGND VNB VPB VPWR
XN0 X B VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN1 QB A X VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XP0 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XP1 QB A Y VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XKN1 X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN2 QB Q W VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN3 W B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP1 Y Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.56 l=0.15
XKP2 QB Q V VPB sky130_fd_pr__pfet_01v8 w=0.56 l=0.15
XKP3 V B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.56 l=0.15
XNA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 X QB FN VNB sky130_fd_pr__nfet_01v8 w=1.14 l=0.15
XPF FN AN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XP2 Y QB FP VPB sky130_fd_pr__pfet_01v8 w=0.47 l=0.15
XNF FP AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XNI0 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI0 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XNI1 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
