# spmuller__tap_1: substrate tap to VGND and n-well tap to VPWR, 0.48 wide.
# Like the kit's tap it has only VGND and VPWR pins: the wells are those nets.
sp::frame spmuller__tap_1 1 0 0
property LEFclass "CORE WELLTAP"
sp::hints PSDM 0 -0.19 0.48 0.98
sp::hints NSDM 0 2.32 0.48 3.52
sp::rect psubdiff 0.155 0.25 0.325 0.85
sp::cut psubdiffcont 0.24 0.55
sp::rect locali 0.155 0 0.325 0.72
sp::rect nsubdiff 0.155 2.45 0.325 3.05
sp::cut nsubdiffcont 0.24 2.75
sp::rect locali 0.155 2.58 0.325 3.33
sp::finish spmuller__tap_1
