# Damage (mutation) test of tests/checks/sim.tcl and tests/checks/static.tcl
# on the hold states of spmuller__drcd4_1, the cell whose checks were sped up
# most (static: pairs in decks by path length, 1 us + 1 us; sim: static
# copies in a deck of their own): a copy of its R+C netlist with an extra
# NMOS from D to VGND gated by T0 (W 0.42) must FAIL the named check at tt.
# In every state with D=1 and T0=1 the device fights the output inverter's
# PMOS (W 1.25) and pulls D to ~0.6 V: sim sees D=1 below 0.9 VDD, static
# sees a hold copy that does not hold (checked before the current; the
# VPWR -> PMOS -> damage -> VGND path draws ~150 uA > 100 nA too).  The
# undamaged netlist passing both is the runner's own sim and static jobs of
# the cell at tt.  One check per run, so that each is a job of its own.
#   tclsh tests/damage_drcd4.tcl sim|static
source [file dirname [info script]]/checks/common.tcl
need_env PDK_ROOT
cd $root
set check [lindex $argv 0]
if {$check ni {sim static} || [llength $argv] != 1} { die "usage: tclsh tests/damage_drcd4.tcl sim|static" }
set cell spmuller__drcd4_1
set rc build/$cell/$cell.rc.spice
if {![file exists $rc]} { die "damage_drcd4: $rc: missing (make build/$cell/$cell.gds)" }
set D build/damage/drcd4_$check
file mkdir $D
set t [readfile $rc]
set dev "Xdamage D T0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15"
if {![regsub {\n\.ends} $t "\n$dev\n.ends" t]} { die "damage_drcd4: $rc: no .ends line" }
set fh [open $D/$cell.rc.spice w]; puts -nonewline $fh $t; close $fh
set bad [catch {exec tclsh tests/checks/$check.tcl $cell tt --netlist $D/$cell.rc.spice 2>@1} out]
set line [lsearch -inline -regexp [split $out \n] {^(PASS|FAIL) }]
puts stderr "damaged, $check: [expr {$line ne "" ? $line : [string trim $out]}]"
set ok [expr {$bad && [regexp "^FAIL $check " $line]}]
result $ok damage drcd4_hold_leak_$check [expr {$ok ? "$cell + nfet D->VGND gated by T0: caught by $check" \
    : "$cell + nfet D->VGND gated by T0: not caught by $check ([expr {$line ne "" ? $line : "no verdict"}])"}]
exit [expr {$ok ? 0 : 1}]
