# designs/dont_use.tcl -- PRE_FLOORPLAN_TCL hook of every spmuller block.
# The flow's floorplan step repairs setup (repair_timing: unbuffer, size
# up, swap) before any later step applies DONT_USE_CELLS; without this it
# may turn one library cell into another (a c2_1 sized up to c2_2 when its
# input pins are heavy). The library's instances are placed by hand.
set_dont_use $::env(DONT_USE_CELLS)
