#!/usr/bin/env tclsh
# tests/checks/block.tcl -- place-and-route block test: the stage8 design
# (designs/stage8/, an 8-bit dual-rail WCHB stage of spmuller cells) through
# OpenROAD-flow-scripts ($FLOW_HOME, platform sky130hs) up to detailed
# routing, then checks on the flow's own outputs.
#
#   tclsh tests/checks/block.tcl [--cores N] [--work DIR] [--lef F ...]
#                                [--verilog F]
#
# Run from anywhere; paths are relative to the repository root.  Defaults:
# 2 cores (ORFS NUM_CORES), WORK_HOME build/block (wiped first: every run is
# a fresh run, so the time reported is the whole flow), the committed
# lib/spmuller.lef, the netlist designs/stage8/stage8.v.  --lef replaces
# ADDITIONAL_LEFS (e.g. the per-cell build/<cell>/<cell>.lef), --verilog the
# netlist (damage by hand: a misspelt cell must FAIL).
# Asserts:
#   * the flow reaches 5_route (make exits 0; else the first ERROR line of
#     the flow's log is the reason);
#   * every spmuller instance of the input netlist is in the routed design,
#     counted by master (and no spmuller instance the netlist lacks);
#   * detailed routing ends with 0 DRC violations (DRT-0199 in the route
#     log, and no violation in reports/.../5_route_drc.rpt);
#   * placement legal: check_placement on the routed design;
#   * no unrouted net: every signal net with two or more pins has wires.
# Output: PASS block stage8 (...figures...) or FAIL block stage8: reason.
# exit 1 on FAIL, 2 on bad usage or a missing tool.
source [file join [file dirname [info script]] common.tcl]
cd $root

set cores 2
# detailed-routing iterations at most (ORFS allows 64): a clean block
# converges in a few; one that does not took 40 min for 50 (drcd2_1 before
# its T0 pin was widened) and would only fail later with the same verdict
set iters 16
set work build/block
set lefs {}
set verilog {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        --cores   { set cores [lindex $argv [incr i]] }
        --work    { set work [lindex $argv [incr i]] }
        --lef     { lappend lefs [file normalize [lindex $argv [incr i]]] }
        --verilog { set verilog [file normalize [lindex $argv [incr i]]] }
        default   { die "usage: tclsh tests/checks/block.tcl \[--cores N\] \[--work DIR\] \[--lef F\]... \[--verilog F\]" }
    }
}
if {![string is integer -strict $cores] || $cores < 1} { die "block: --cores $cores: not a positive integer" }
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq "" || ![file readable $env(FLOW_HOME)/Makefile]} {
    die "block: \$FLOW_HOME is not set or has no Makefile (OpenROAD-flow-scripts' flow folder)"
}
if {![file isdirectory $env(FLOW_HOME)/platforms/sky130hs]} { die "block: \$FLOW_HOME/platforms/sky130hs: no such platform" }
foreach tool {openroad make} {
    if {[auto_execok $tool] eq ""} { die "block: $tool not found in PATH" }
}
set fail {}
proc bad {msg} { result 0 block stage8 $msg; exit 1 }

set netlist [expr {$verilog ne "" ? $verilog : "$root/designs/stage8/stage8.v"}]
if {![file readable $netlist]} { die "block: $netlist: missing" }

# expected spmuller instances by master, from the netlist itself
set want {}
foreach {- m} [regexp -all -inline -line {^\s*(spmuller__\w+)\s+\w+\s*\(} [readfile $netlist]] { dict incr want $m }
if {![dict size $want]} { bad "$netlist instantiates no spmuller cell" }

# the flow, fresh, through detailed routing
file delete -force $work
file mkdir $work
set work [file normalize $work]
set log $work/flow.log
set cmd [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/designs/stage8/config.mk \
    WORK_HOME=$work NUM_CORES=$cores DETAILED_ROUTE_END_ITERATION=$iters]
if {[llength $lefs]} { lappend cmd "ADDITIONAL_LEFS=[join $lefs]" }
if {$verilog ne ""} { lappend cmd VERILOG_FILES=$verilog }
lappend cmd route
# the flow's make must not inherit the make that runs the check (make
# check): with its MAKEFLAGS / MAKELEVEL the flow stopped at once with "No
# rule to make target .../2_1_floorplan.sdc"
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES MAKE_TERMOUT MAKE_TERMERR} { unset -nocomplain env($v) }
set t0 [clock milliseconds]
set rc [catch {exec {*}$cmd >& $log}]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
set base sky130hs/stage8/base
set res $work/results/$base
set rep $work/reports/$base
set logs $work/logs/$base
if {$rc || ![file exists $res/5_route.odb]} {
    set step "?"
    set out [readfile $log]
    regexp {Makefile:\d+: do-(\S+)\]} $out - step
    set err [lindex [regexp -all -inline -line {^(?:\[ERROR [^\n]*|ERROR: [^\n]*)} $out] 0]
    if {$err eq ""} { set err [lindex [lsearch -all -inline -not [split [string trim $out] \n] {}] end] }
    # a LEF the reader discards: name its first parse error too
    if {[regexp -line {ERROR \(LEFPARS-\d+\): ([^\n]*)} $out - lp]} { append err " -- first: $lp" }
    bad "flow stopped at $step after [format %.0f $secs] s: [string trim $err] (log $log)"
}

# DRC: the route log's last violation count and the DRC report
set rlog [readfile $logs/5_2_route.log]
set counts [regexp -all -inline -line {Number of violations = (\d+)} $rlog]
if {![llength $counts]} { bad "no violation count (DRT-0199) in $logs/5_2_route.log" }
set ndrc [lindex $counts end]
if {$ndrc != 0} { bad "detailed routing ends with $ndrc DRC violations (see $rep/5_route_drc.rpt)" }
if {[file exists $rep/5_route_drc.rpt]} {
    set nrpt [regexp -all -line {^\s*violation type} [readfile $rep/5_route_drc.rpt]]
    if {$nrpt} { bad "$rep/5_route_drc.rpt lists $nrpt violations" }
}

# the routed design: instances by master, placement, unrouted nets, area
set q $work/query.tcl
set fh [open $q w]
puts $fh {
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
foreach i [$block getInsts] { puts "MASTER [[$i getMaster] getName]" }
if {[catch {check_placement -verbose} err]} { puts "PLACEMENT [string map {\n { }} $err]" } else { puts "PLACEMENT ok" }
foreach n [$block getNets] {
    if {[$n getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$n getITerms]] + [llength [$n getBTerms]]}]
    if {$pins < 2} continue
    if {[$n getWire] eq "NULL"} { puts "UNROUTED [$n getName]" } else { puts "ROUTED [$n getName]" }
}
set dbu [$block getDbUnitsPerMicron]
set c [$block getCoreArea]
puts "CORE [expr {([$c xMax] - [$c xMin]) / double($dbu)}] [expr {([$c yMax] - [$c yMin]) / double($dbu)}]"
set a 0.0
set ncore 0
foreach i [$block getInsts] {
    set m [$i getMaster]
    if {[$m getType] ne "CORE"} continue
    incr ncore
    set a [expr {$a + [$m getWidth] * [$m getHeight] / double($dbu) / $dbu}]
}
puts "STDAREA $a $ncore"
}
close $fh
set env(BLOCK_ODB) $res/5_route.odb
if {[catch {exec openroad -no_init -no_splash -exit $q 2>@1} out]} {
    bad "openroad could not read $res/5_route.odb: [lindex [split [string trim $out] \n] end]"
}
set got {}
foreach {- m} [regexp -all -inline -line {^MASTER (\S+)} $out] { if {[string match spmuller__* $m]} { dict incr got $m } }
foreach m [lsort [dict keys $want]] {
    set g [expr {[dict exists $got $m] ? [dict get $got $m] : 0}]
    if {$g != [dict get $want $m]} { bad "$m: [dict get $want $m] in the netlist, $g in the routed design" }
}
foreach m [dict keys $got] {
    if {![dict exists $want $m]} { bad "$m: [dict get $got $m] in the routed design, none in the netlist" }
}
if {![regexp -line {^PLACEMENT (.*)$} $out - pl] || $pl ne "ok"} {
    bad "check_placement: [expr {[info exists pl] ? $pl : {no result}}]"
}
set unrouted [regexp -all -inline -line {^UNROUTED (\S+)} $out]
if {[llength $unrouted]} {
    bad "[expr {[llength $unrouted] / 2}] unrouted nets: [join [lrange [lmap {- n} $unrouted {set n}] 0 4] {, }]"
}
set nrouted [regexp -all -line {^ROUTED } $out]
regexp -line {^CORE (\S+) (\S+)} $out - cw ch
regexp -line {^STDAREA (\S+) (\S+)} $out - sa ninst
set wl [lindex [regexp -all -inline -line {Total wire length = (\S+) um} $rlog] end]
if {$wl eq ""} { set wl 0 }
set spm [join [lmap m [lsort [dict keys $got]] {format "%d %s" [dict get $got $m] $m}] {, }]
result 1 block stage8 [format "routed in %.0f s on %s cores: %s; %d std-cell instances in all, %.1f um2 of cells in a %.2f x %.2f um core (%.0f um2, %.0f %%); %d nets routed, %.0f um of wire; 0 DRC violations; placement legal" \
    $secs $cores $spm $ninst $sa $cw $ch [expr {$cw * $ch}] [expr {100.0 * $sa / ($cw * $ch)}] $nrouted $wl]
exit 0
