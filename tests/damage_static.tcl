# Damage (mutation) test of tests/checks/static.tcl: a copy of the R+C
# netlist of spmuller__c2_1 with a 100 kohm resistor from VPWR to VGND inside
# the subcircuit (18 uA at 1.8 V, the size of the Schmitt-feedback DC path the
# check was written for) must FAIL the static check at tt; the undamaged
# netlist must PASS (precondition). Output under build/damage/static/.
#   tclsh tests/damage_static.tcl
source [file dirname [info script]]/checks/common.tcl
need_env PDK_ROOT
cd $root
set cell spmuller__c2_1
set rc build/$cell/$cell.rc.spice
if {![file exists $rc]} { die "damage_static: $rc: missing (make build/$cell/$cell.gds)" }
set D build/damage/static
file mkdir $D
set t [readfile $rc]
if {![regsub {\n\.ends} $t "\nRdamage VPWR VGND 100k\n.ends" t]} { die "damage_static: $rc: no .ends line" }
set fh [open $D/$cell.rc.spice w]; puts -nonewline $fh $t; close $fh
set rc0 [catch {exec tclsh tests/checks/static.tcl $cell tt 2>@1} out0]
set rc1 [catch {exec tclsh tests/checks/static.tcl $cell tt --netlist $D/$cell.rc.spice 2>@1} out1]
set why {}
if {$rc0} { lappend why "precondition: the undamaged netlist fails: [lindex [split $out0 \n] 0]" }
if {!$rc1 || ![regexp {FAIL static} $out1]} { lappend why "the 100 kohm VPWR-VGND resistor was not caught" }
result [expr {![llength $why]}] damage static_dc_path \
    [expr {[llength $why] ? [join $why {; }] : "$cell + 100 kohm VPWR-VGND: caught by static"}]
exit [expr {[llength $why] ? 1 : 0}]
