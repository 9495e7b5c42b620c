# spmuller__fill_2: rails, wells and implant bands only
sp::frame spmuller__fill_2 2
property LEFclass "CORE SPACER"
sp::finish spmuller__fill_2
