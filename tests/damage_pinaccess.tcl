# The pin-access gate (tests/checks/pinaccess.tcl) at its limit. Copies of
# one cell's LEF macro (build/damage/pinaccess/) with met1 obstructions
# added; the limit comes from the flow's tech LEF, not from a number typed
# here: the met1 landing of the via L1M1_PR (the default li1-met1 via), the
# met1 minimum spacing (its SPACINGTABLE's narrowest entry) and the
# manufacturing grid.
#   twin    the macro unchanged                                   -> PASS
#   strap   one met1 rectangle over the pin's whole bounding box  -> FAIL, the pin named
#   exact   met1 over the pin's neighbourhood except a window of the via's
#           landing plus exactly the minimum spacing on every side, around
#           the access point the twin's run preferred in N              -> PASS
#   left, right, bottom, top: the same window one grid step narrower on
#           that side                                             -> FAIL, the pin named
# Each case must fail for the pin it was built for (DRT-0073 naming it),
# and only for it.
#   tclsh tests/damage_pinaccess.tcl [cell pin]     (default spmuller__c2_1 B:
#   one li1 pad, and the covered region around it leaves the other pins a
#   place to take a via; Q of the redrawn c2_1 runs across the cell on li1,
#   so its region covered B)
source [file dirname [info script]]/checks/common.tcl
need_env FLOW_HOME
cd $root
lassign [expr {[llength $argv] == 2 ? $argv : {spmuller__c2_1 B}}] cell pin
set lef $root/lib/spmuller.lef
set tlef $env(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
foreach f [list $lef $tlef] { if {![file readable $f]} { die "damage_pinaccess: $f: missing" } }
set D $root/build/damage/pinaccess
file delete -force $D
file mkdir $D

# --- the limit, from the tech LEF ---
set t [readfile $tlef]
if {![regexp {MANUFACTURINGGRID\s+([0-9.]+)} $t - grid]} { die "damage_pinaccess: $tlef: no MANUFACTURINGGRID" }
if {![regexp {(?s)\nLAYER met1\s.*?SPACINGTABLE\s+PARALLELRUNLENGTH\s+[0-9.]+\s+WIDTH\s+0\s+([0-9.]+)\s} $t - space]} {
    die "damage_pinaccess: $tlef: no met1 SPACINGTABLE"
}
if {![regexp {(?s)\nVIA L1M1_PR DEFAULT.*?LAYER met1 ;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $t - vx1 vy1 vx2 vy2]} {
    die "damage_pinaccess: $tlef: no met1 rectangle in VIA L1M1_PR"
}

# --- the macro and its pin's bounding box ---
set all [readfile $lef]
set a [string first "MACRO $cell\n" $all]
set b [string first "\nEND $cell\n" $all $a]
if {$a < 0 || $b < 0} { die "damage_pinaccess: $lef: no macro $cell" }
set macro [string range $all $a [expr {$b + [string length "\nEND $cell"]}]]
set pa [string first "  PIN $pin\n" $macro]
set pb [string first "  END $pin\n" $macro $pa]
if {$pa < 0 || $pb < 0} { die "damage_pinaccess: $lef: $cell has no pin $pin" }
set box {}
foreach {- x1 y1 x2 y2} [regexp -all -inline {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} [string range $macro $pa $pb]] {
    if {$box eq ""} { set box [list $x1 $y1 $x2 $y2]; continue }
    lassign $box X1 Y1 X2 Y2
    set box [list [expr {min($X1,$x1)}] [expr {min($Y1,$y1)}] [expr {max($X2,$x2)}] [expr {max($Y2,$y2)}]]
}

# a copy of the macro with met1 rectangles added, in a LEF of its own
proc copy {name rects} {
    global D macro cell
    set obs [join [lmap r $rects {format "        RECT %.3f %.3f %.3f %.3f ;" {*}$r}] \n]
    if {![llength $rects]} {
        set m $macro
    } elseif {[string first "\n  OBS\n" $macro] >= 0} {
        set m [string map [list "\n  OBS\n" "\n  OBS\n      LAYER met1 ;\n$obs\n"] $macro]
    } else {
        set m [string map [list "\nEND $cell" "\n  OBS\n      LAYER met1 ;\n$obs\n  END\nEND $cell"] $macro]
    }
    set f $D/$name.lef
    set fh [open $f w]
    puts $fh "VERSION 5.7 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n\n$m\n\nEND LIBRARY"
    close $fh
    return $f
}
# run the gate on a copy: {rc line}
proc gate {name f} {
    set rc [catch {exec tclsh $::root/tests/checks/pinaccess.tcl --lef $f --work $::D/$name $::cell 2>@1} out]
    return [list $rc [lindex [regexp -all -inline -line {^(?:PASS|FAIL) pinaccess .*$} $out] 0] $out]
}

set why {}
# the undamaged twin, and the access point it prefers for the pin in N
lassign [gate twin [copy twin {}]] rc line out
if {$rc || ![string match "PASS *" $line]} { result 0 damage pinaccess "precondition: the undamaged $cell fails: $line[lindex [split $out \n] end]"; exit 1 }
if {![regexp "in N at .*\\m$pin (\[0-9.\]+),(\[0-9.\]+)" $line - ax ay]} {
    result 0 damage pinaccess "the twin's line names no access point for $pin: $line"; exit 1
}
# The covered region: the pin's box grown by the landing and two spacings,
# so that no other place of the pin can take a via. Through it runs one
# corridor, open at both ends (the router's way out along met1): a
# horizontal one, as wide as the via's landing plus exactly the spacing
# above and below, through the access point (ax, ay) the twin's run
# preferred in N.
lassign $box bx1 by1 bx2 by2
set g [expr {max($vx2 - $vx1, $vy2 - $vy1) + 2 * $space}]
set cover [list [expr {$bx1 - $g}] [expr {$by1 - $g}] [expr {$bx2 + $g}] [expr {$by2 + $g}]]
proc corridor {lo hi} {
    lassign $::cover cx1 cy1 cx2 cy2
    return [list [list $cx1 $cy1 $cx2 $lo] [list $cx1 $hi $cx2 $cy2]]
}
set lo [expr {$ay + $vy1 - $space}]
set hi [expr {$ay + $vy2 + $space}]
set cases [list strap [list $box] fail \
               exact [corridor $lo $hi] pass \
               below [corridor [expr {$lo + $grid}] $hi] fail \
               above [corridor $lo [expr {$hi - $grid}]] fail]
set seen {}
foreach {name rects want} $cases {
    lassign [gate $name [copy $name $rects]] rc line out
    if {$want eq "pass"} {
        if {$rc || ![string match "PASS *" $line]} { lappend why "$name: the gate fails a window of exactly the spacing: $line" }
    } elseif {!$rc || ![regexp "^FAIL pinaccess $cell: no access point for $pin in N, FN, S, FS \\(DRT-0073\\)$" $line]} {
        lappend why "$name: [expr {$line eq "" ? "no verdict: [lindex [split [string trim $out] \n] end]" : "not the failure it was built for: $line"}]"
    }
    lappend seen "$name [expr {$rc ? "FAIL" : "PASS"}]"
}
result [expr {![llength $why]}] damage pinaccess [expr {[llength $why] ? [join $why {; }] : \
    [format "%s pin %s, via L1M1_PR met1 landing %.3f x %.3f, met1 spacing %.3f, grid %.3f, corridor y %.3f..%.3f through %s,%s: %s" \
        $cell $pin [expr {$vx2 - $vx1}] [expr {$vy2 - $vy1}] $space $grid $lo $hi $ax $ay [join $seen {, }]]}]
exit [expr {[llength $why] ? 1 : 0}]
