* spmuller__fill_1 -- filler: rails and wells only, no devices.
.subckt spmuller__fill_1 VGND VNB VPB VPWR
.ends
