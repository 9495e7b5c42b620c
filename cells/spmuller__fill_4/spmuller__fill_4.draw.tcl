# spmuller__fill_4: rails, wells and implant bands only
sp::frame spmuller__fill_4 4
property LEFclass "CORE SPACER"
sp::finish spmuller__fill_4
