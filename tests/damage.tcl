# Damage (mutation) tests: the checks run on damaged copies in build/damage/
# and each damage must be caught by the check that owns it, by the cause it
# was built for (the rule, the mismatch, the measured voltage in its FAIL
# line), after an undamaged twin (the same copy without the damage, through
# the same views; for sim this run's own job) has passed the same check.
#   (a) li1 spacing cut below the rule in a copy of c2_1  -> drc_magic and drc_klayout
#   (b) the only contact of a node removed (a piece of X) -> lvs
#   (c) an inner node of the C-element cut (QB strap)     -> lvs and sim
#   (d) a LEF pin moved off its shape                     -> lef
# Where each layout damage goes is particular to the drawing: the cell's
# .char declares it (damage_site <name> x1 y1 x2 y2, um), and the damage
# follows the cell when it is redrawn.
source [file dirname [info script]]/checks/common.tcl
set ::char_no_main 1
source [file dirname [info script]]/../scripts/char_lib.tcl
need_env PDK_ROOT
set cell spmuller__c2_1
set sites [dict get [char::options $cell] damage_site]
proc site {name} {
    if {![dict exists $::sites $name]} { die "damage: cells/$::cell/$::cell.char: no damage_site $name" }
    return [join [lmap v [dict get $::sites $name] {format %sum $v}]]
}
set D $root/build/damage
# only this test's own folders (other damage tests write beside them)
foreach d {twin a_li_spacing b_contact c_inner_node d_lef_pin} { file delete -force $D/$d }
file mkdir $D

# apply Magic commands to a copy of the cell, return the copy's folder
proc damaged {name cmds} {
    global root cell D
    set dir $D/$name
    file mkdir $dir
    file copy -force $root/cells/$cell/$cell.mag $dir/
    set fh [open $dir/edit.tcl w]
    puts $fh "addpath $dir\nload $dir/$cell -silent\n$cmds\nselect top cell\nsave $dir/$cell\nquit -noprompt"
    close $fh
    lassign [run_magic $dir/edit.tcl {}] rc log
    if {$rc} { die "damage: $dir/edit.tcl: Magic failed" }
    return $dir
}
proc views {dir} { return [copy_views $::cell $dir] }
# the undamaged twin: a copy of the layout through the same views
set twin [damaged twin {}]
set tv [views $twin]

# (a) a 0.17 x 0.17 li1 square 0.10 um from an li1 strip (li.3 asks 0.17)
set dir [damaged a_li_spacing "box values [site li_spacing]; paint locali"]
damage_expect a_li_spacing [list \
    drc_magic [list tclsh $root/tests/checks/drc.tcl $cell --celldir $twin --out $twin/drc] \
              [list tclsh $root/tests/checks/drc.tcl $cell --celldir $dir --out $dir/drc] {: [1-9]\d* errors: .*li\.3} \
    drc_klayout [list tclsh $root/tests/checks/drc.tcl $cell --celldir $twin --out $twin/drc] \
              [list tclsh $root/tests/checks/drc.tcl $cell --celldir $dir --out $dir/drc] {: [1-9]\d* violations: .*li\.3}]

# (b) the only contact of a diffusion node removed (a piece of node X)
set dir [damaged b_contact "box values [site contact]; erase ndiffc; paint ndiff"]
set v [views $dir]
# a mismatch (netgen's final result says so either way)
set lvs_cause {: netgen: (Netlists do not match|Top level cell failed pin matching)}
damage_expect b_contact [list \
    lvs [list tclsh $root/tests/checks/lvs.tcl $cell --layout $tv/$cell.lvs.spice --out $tv] \
        [list tclsh $root/tests/checks/lvs.tcl $cell --layout $v/$cell.lvs.spice --out $v] $lvs_cause]

# (c) inner node QB: its met1 strap from the n stack to the p stack cut
set dir [damaged c_inner_node "box values [site inner_node]; erase metal1"]
set v [views $dir]
lassign [twin sim $cell tt] simtwin
damage_expect c_inner_node [list \
    lvs [list tclsh $root/tests/checks/lvs.tcl $cell --layout $tv/$cell.lvs.spice --out $tv] \
        [list tclsh $root/tests/checks/lvs.tcl $cell --layout $v/$cell.lvs.spice --out $v] $lvs_cause \
    sim [list $simtwin] \
        [list tclsh $root/tests/checks/sim.tcl $cell tt --netlist $v/$cell.rc.spice] {: (hold )?step \d+ .*Q expected [01], measured [-0-9.]+ V}]

# (d) LEF pin A moved 1 um right, off its li1 pad
file mkdir $D/d_lef_pin
set lef [readfile $root/build/$cell/$cell.lef]
set at [string first "PIN A\n" $lef]
if {$at < 0 || ![regexp -start $at -indices {RECT ([0-9.]+) ([0-9.-]+) ([0-9.]+) } $lef - ix1 - ix2]} {
    die "damage: build/$cell/$cell.lef: pin A rectangle not found"
}
# x1 and x2 of the first rectangle of pin A, each moved 1 um right
set x1 [string range $lef {*}$ix1]
set x2 [string range $lef {*}$ix2]
set moved [string replace $lef {*}$ix2 [format %.3f [expr {$x2+1}]]]
set moved [string replace $moved {*}$ix1 [format %.3f [expr {$x1+1}]]]
set fh [open $D/d_lef_pin/$cell.lef w]; puts -nonewline $fh $moved; close $fh
damage_expect d_lef_pin [list \
    lef [list /usr/bin/python3 $root/tests/checks/lef.py $cell $tv/$cell.lef $tv/$cell.gds] \
        [list /usr/bin/python3 $root/tests/checks/lef.py $cell $D/d_lef_pin/$cell.lef $root/build/$cell/$cell.gds] {pin A li1 rect \([-0-9., ]+\) (is )?not on}]
