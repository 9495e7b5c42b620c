* spmuller__tap_1 -- well and substrate tap: no devices. VNB is tied to VGND
* and VPB to VPWR by the taps themselves; in LVS the body nets merge with the rails.
.subckt spmuller__tap_1 VGND VNB VPB VPWR
.ends
