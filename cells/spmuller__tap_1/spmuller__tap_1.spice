* spmuller__tap_1 -- well and substrate tap. No devices: the p+ tap ties the
* substrate to VGND and the n+ tap ties the n-well to VPWR, so the wells are
* the VGND and VPWR nets and the cell has only those two pins.
.subckt spmuller__tap_1 VGND VPWR
.ends
