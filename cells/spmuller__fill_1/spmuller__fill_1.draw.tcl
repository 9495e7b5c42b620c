# spmuller__fill_1: rails, wells and implant bands only
sp::frame spmuller__fill_1 1
property LEFclass "CORE SPACER"
sp::finish spmuller__fill_1
