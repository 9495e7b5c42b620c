# Magic batch: every view of one cell into build/<cell>/.
#   CELL=<cell> BUILD=<dir> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/views.tcl
# Writes <cell>.gds, <cell>.lef, <cell>.lvs.spice (LVS netlist),
# <cell>.rc.spice (R+C netlist from extresist), <cell>.cdl.
set root [file normalize [file dirname [info script]]/..]
set cell $env(CELL)
set out [file normalize $env(BUILD)]
set celldir $root/cells/$cell
# CELLDIR (optional): take the .mag from another folder (damage tests)
if {[info exists env(CELLDIR)]} { set celldir [file normalize $env(CELLDIR)] }
set mag $celldir/$cell.mag
proc die {msg} { puts stderr $msg; quit -noprompt; exit 1 }
if {![file readable $mag]} { die "views: $mag: no such layout" }
file mkdir $out
addpath $celldir
if {[catch {load $cell -silent} err] || [cellname list top] eq ""} { die "views: $mag: cannot load: $err" }
select top cell
set bb [property FIXED_BBOX]
if {$bb eq ""} { die "views: $mag: no FIXED_BBOX (not a row cell?)" }
cd $out
gds write $cell.gds
# LEF (pins on their own layers, everything else kept as drawn obstructions)
select clear
lef write $cell.lef
# LVS netlist
extract path $out
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice -o $cell.lvs.spice
# CDL flavour of the same netlist
ext2spice cthresh infinite
ext2spice format cdl
catch {ext2spice -o $cell.cdl}
# R+C netlist (only for cells with devices: extresist has nothing to do
# without them)
set fh [open $cell.lvs.spice r]; set net [read $fh]; close $fh
if {![regexp -line {^X} $net]} { quit -noprompt }
ext2spice format ngspice
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $cell.rc.spice
# Canonical order of the coupling capacitors: Magic writes them in hash-table
# order (addresses), which changes from run to run and from folder to folder;
# ngspice's results then differ in the last digits, and the committed Liberty
# would not regenerate byte for byte. Each capacitor's two nodes are sorted,
# the capacitors sorted by (node, node, value) and renumbered, in place of the
# first one; nothing else changes.
set fh [open $cell.rc.spice r]; set lines [split [read $fh] \n]; close $fh
set caps {}; set out {}; set at -1
foreach l $lines {
    if {[regexp {^C\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l -> a b v]} {
        if {$at < 0} { set at [llength $out] }
        lappend caps [list {*}[lsort [list $a $b]] $v]
    } else { lappend out $l }
}
if {$at >= 0} {
    set i 0; set cl {}
    foreach c [lsort -dictionary $caps] { lappend cl "C$i [join $c { }]"; incr i }
    set out [linsert $out $at {*}$cl]
}
set fh [open $cell.rc.spice w]; puts -nonewline $fh [join $out \n]; close $fh
quit -noprompt
