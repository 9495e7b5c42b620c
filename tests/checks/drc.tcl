# DRC sign-off of one cell placed between two spmuller__tap_1, or of the
# abutment array:  Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid).
#   tclsh tests/checks/drc.tcl <cell> [--celldir DIR] [--out DIR]
#   tclsh tests/checks/drc.tcl --abut <cell> ...
# --celldir: a folder whose <cell>.mag is used instead of cells/<cell>/ (damage tests)
source [file dirname [info script]]/common.tcl
need_env PDK_ROOT
need_env FLOW_HOME
set celldir ""
set out ""
set abut 0
set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --celldir { set celldir [file normalize [lindex $argv [incr i]]] }
        --out     { set out [file normalize [lindex $argv [incr i]]] }
        --abut    { set abut 1 }
        default   { lappend cells $a }
    }
}
if {![llength $cells]} { die "drc: no cell given" }
if {$celldir eq ""} { foreach c $cells { known_cell $c } }
if {$abut} {
    set subject abut
    set top tb_abut
    if {$out eq ""} { set out $root/build/abut }
    set envs [list MODE abut CELLS $cells BUILD $out]
} else {
    set cell [lindex $cells 0]
    set subject $cell
    set top tb_$cell
    if {$out eq ""} { set out $root/build/$cell }
    set envs [list MODE cell CELL $cell BUILD $out]
}
if {$celldir ne ""} { lappend envs CELLDIR $celldir }
file mkdir $out
lassign [run_magic $root/scripts/tblayout.tcl $envs] rc log
set f $out/$top.drc_magic.txt
if {$rc || ![file exists $f]} {
    result 0 drc_magic $subject "Magic failed: [lindex [split [string trim $log] \n] end]"
    result 0 drc_klayout $subject "no GDS to check"
    exit 1
}
set t [readfile $f]
regexp {count (\d+)} $t - n
set why [string map {\n "; "} [string trim [join [lrange [split $t \n] 1 3] \n]]]
set ok1 [result [expr {$n == 0}] drc_magic $subject [expr {$n == 0 ? "0 errors" : "$n errors: $why"}]]
if {[catch {klayout_drc $out/$top.gds $top $out/$top.lyrdb} r]} {
    result 0 drc_klayout $subject $r
    exit 1
}
lassign $r items cats
set ok2 [result [expr {$items == 0}] drc_klayout $subject [expr {$items == 0 ? "0 violations" : "$items violations: $cats"}]]
exit [expr {$ok1 && $ok2 ? 0 : 1}]
