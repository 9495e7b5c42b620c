# spmuller__decap_4: NMOS gate tied to VPWR over a VGND channel, PMOS gate tied to VGND
sp::frame spmuller__decap_4 4
property LEFclass "CORE SPACER"
sp::rect ndiff 0.275 0.35 1.645 0.80
sp::rect pdiff 0.275 2.00 1.645 2.96
sp::rect poly 0.56 0.22 1.36 0.93
sp::rect poly 0.56 0.93 0.83 1.35
sp::cut polycont 0.695 1.185
sp::rect poly 0.56 1.87 1.36 3.09
sp::rect poly 1.09 1.395 1.36 1.87
sp::cut polycont 1.225 1.56
foreach x {0.42 1.50} {
    sp::cut ndiffc $x 0.575
    sp::cut pdiffc $x 2.48
    sp::cut pdiffc $x 2.82
}
sp::rect locali 0.335 0 0.505 0.74
sp::rect locali 1.415 0 1.585 0.74
sp::rect locali 0.335 2.30 0.505 3.33
sp::rect locali 1.415 2.30 1.585 3.33
sp::rect locali 0.61 1.02 0.78 3.33
sp::rect locali 0.335 2.30 0.78 3.33
sp::rect locali 1.14 0 1.31 1.725
sp::rect locali 1.14 0 1.585 0.74
sp::finish spmuller__decap_4
