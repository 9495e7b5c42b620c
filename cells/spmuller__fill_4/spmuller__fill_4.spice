* spmuller__fill_4 -- filler: rails and wells only, no devices.
.subckt spmuller__fill_4 VGND VNB VPB VPWR
.ends
