# Run scripts/views.tcl on one cell so that its outputs do not depend on
# where the repository lies or on the caller's environment.
#   tclsh scripts/magicviews.tcl <cell> <outdir> [<celldir>]
# (<celldir> defaults to cells/<cell>; damage tests pass a copy's folder.)
#
# Why: Magic's extraction sums coupling capacitances in the order of hash
# tables keyed on heap addresses. setarch -R fixes the addresses' base, but
# the heap layout still follows the sizes of the strings Magic and its Tcl
# allocate: the working directory, the script and cell paths, and the
# environment (Tcl copies it into ::env). Seen 2026-12-16: the same
# spmuller__c2_1.mag gave C19 = 0.04977f in a clone under a short path and
# 0.04976f under a 40-character-longer one, and the Liberty characterised
# on the two netlists differed in 64 lines, so the committed Liberty did not
# regenerate byte for byte in CI. Here Magic runs in a fresh folder whose
# path has a fixed length (/tmp/spmuller.XXXXXXXXXX), on copies of the .mag
# and of views.tcl, under `env -i` with a fixed set of variables; the
# outputs are then moved to <outdir>. Exit 1 with a one-line error naming
# the file on any failure; the log is kept as <outdir>/views.log.
set root [file normalize [file dirname [info script]]/..]
proc die {msg} { puts stderr $msg; exit 1 }
if {[llength $argv] < 2 || [llength $argv] > 3} { die "usage: tclsh scripts/magicviews.tcl <cell> <outdir> \[<celldir>\]" }
lassign $argv cell outdir celldir
if {$celldir eq ""} { set celldir $root/cells/$cell }
set mag [file normalize $celldir/$cell.mag]
if {![file readable $mag]} { die "views: $mag: no such layout" }
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { die "views: \$PDK_ROOT is not set" }
set rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
if {![file readable $rcfile]} { die "views: $rcfile: missing (sky130A Magic setup)" }
set path {}
foreach t {magic setarch} {
    set p [auto_execok $t]
    if {$p eq ""} { die "views: $t: not found on PATH" }
    set d [file dirname [lindex $p 0]]
    if {$d ni $path} { lappend path $d }
}
foreach d {/usr/bin /bin} { if {$d ni $path} { lappend path $d } }
set outdir [file normalize $outdir]
file mkdir $outdir
set tmp [exec mktemp -d /tmp/spmuller.XXXXXXXXXX]
file copy $mag $tmp/$cell.mag
file copy $root/scripts/views.tcl $tmp/views.tcl
set here [pwd]
cd $tmp
set rc [catch {exec env -i PATH=[join $path :] HOME=$tmp PDK_ROOT=$env(PDK_ROOT) \
    CELL=$cell BUILD=. CELLDIR=. \
    setarch -R magic -dnull -noconsole -rcfile $rcfile views.tcl < /dev/null > views.log 2>@1} err]
cd $here
file delete $tmp/$cell.mag $tmp/views.tcl
foreach f [glob -nocomplain -directory $tmp *] { file rename -force $f $outdir/[file tail $f] }
file delete -force $tmp
if {$rc} {
    set why [lindex [lsearch -all -inline -regexp [split [exec cat $outdir/views.log] \n] {^views: }] end]
    if {$why eq ""} { set why "views: $mag: Magic failed: [lindex [split [string trim $err] \n] end] (see [file join $outdir views.log])" }
    die $why
}
if {![file exists $outdir/$cell.gds]} { die "views: $mag: no GDS written (see [file join $outdir views.log])" }
