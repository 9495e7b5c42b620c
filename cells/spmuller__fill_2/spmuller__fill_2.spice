* spmuller__fill_2 -- filler: rails and wells only, no devices.
.subckt spmuller__fill_2 VGND VNB VPB VPWR
.ends
