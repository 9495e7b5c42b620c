# spmuller__fill_4: rails, wells and implant bands only
sp::frame spmuller__fill_4 4
sp::finish spmuller__fill_4
