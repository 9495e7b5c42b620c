# Regenerate cells/<cell>/<cell>.mag from cells/<cell>/<cell>.draw.tcl.
# Run: CELL=<cell> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/draw.tcl
set root [file normalize [file dirname [info script]]/..]
set cell $env(CELL)
set src $root/cells/$cell/$cell.draw.tcl
if {![file exists $src]} { puts stderr "draw: $src: no such drawing script"; exit 1 }
source $root/tech/draw.tcl
cd $root/cells/$cell
if {[catch {source $src} err]} { puts stderr "draw: $src: $err"; exit 1 }
quit -noprompt
