# LVS of one cell: the extracted netlist against the hand-written schematic.
#   tclsh tests/checks/lvs.tcl <cell> [--layout NETLIST] [--schematic SPICE] [--out DIR]
# netgen exits 0 even on a mismatch, so its report is read: the final result
# must be "Circuits match uniquely" with no property errors.
# A cell without devices (tap, fill) is not compared by netgen; then the
# extracted netlist must hold no device and its ports must equal the
# schematic's ports, with the ports a "*.short A B" line joins counted once.
source [file dirname [info script]]/common.tcl
need_env PDK_ROOT
set cell [lindex $argv 0]
if {$cell eq ""} { die "lvs: no cell given" }
set lay $root/build/$cell/$cell.lvs.spice
set sch $root/cells/$cell/$cell.spice
set out $root/build/$cell
foreach {k v} [lrange $argv 1 end] {
    switch -- $k {
        --layout { set lay [file normalize $v] }
        --schematic { set sch [file normalize $v] }
        --out { set out [file normalize $v] }
        default { die "lvs: unknown option $k" }
    }
}
if {![file readable $lay]} { die "lvs: $lay: no extracted netlist (run make first)" }
if {![file readable $sch]} { die "lvs: $sch: no schematic" }
file mkdir $out

proc subckt {file cell} {
    set t [readfile $file]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $t - ports]} { return -code error "$file: no .subckt $cell" }
    set devs [regexp -all -line {^[XxMmRrCc]\S*\s} $t]
    set shorts {}
    foreach {- a b} [regexp -all -inline -line {^\*\.short\s+(\S+)\s+(\S+)} $t] { lappend shorts [list $a $b] }
    return [list [lsort $ports] $devs $shorts]
}
if {[catch {subckt $lay $cell} L]} { result 0 lvs $cell $L; exit 1 }
if {[catch {subckt $sch $cell} S]} { result 0 lvs $cell $S; exit 1 }
lassign $L lports ldevs
lassign $S sports sdevs shorts
if {$sdevs == 0} {
    # merge shorted ports: keep the first name of each group that the layout uses
    set groups {}
    foreach p $sports { dict set groups $p $p }
    foreach s $shorts { lassign $s a b; dict set groups $b [dict get $groups $a] }
    set want {}
    foreach p $sports {
        set g [dict get $groups $p]
        set names [lmap q $sports {expr {[dict get $groups $q] eq $g ? $q : [continue]}}]
        set hit [lmap q $names {expr {$q in $lports ? $q : [continue]}}]
        if {[llength $hit] != 1} {
            result 0 lvs $cell "ports {$names} should appear once in the layout, found {$hit}"
            exit 1
        }
        lappend want [lindex $hit 0]
    }
    set want [lsort -unique $want]
    set ok [expr {$ldevs == 0 && $want eq $lports}]
    result $ok lvs $cell [expr {$ok ? "no devices, ports {$lports}" : "layout has $ldevs devices, ports {$lports}, schematic wants {$want}"}]
    exit [expr {!$ok}]
}
set rpt $out/lvs.txt
file delete -force $rpt
set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" $setup $rpt 2>@1} log
if {![file exists $rpt]} { result 0 lvs $cell "netgen wrote no report: [lindex [split $log \n] end]"; exit 1 }
set t [readfile $rpt]
set final ""
regexp -line {^Final result:\s*(.*)$} $t - final
set perr [regexp {Property errors were found} $t]
set ok [expr {[string match "Circuits match uniquely*" $final] && !$perr}]
result $ok lvs $cell [expr {$ok ? "match uniquely, $sdevs devices" : "netgen: $final[expr {$perr ? " (property errors)" : ""}] — see $rpt"}]
exit [expr {!$ok}]
