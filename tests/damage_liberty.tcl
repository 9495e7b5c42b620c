# Damage test of the Liberty checks: a copy of the committed Liberty files in
# build/damage_liberty/ where one cell's delays (every cell_rise and
# cell_fall value of the first logic cell, in the corner file that the
# re-simulation check picks for it) are halved.  Both the re-simulation check
# (tests/checks/liberty.tcl resim) and the committed-equals-regenerated check
# (liberty.tcl committed) must report FAIL on the copy.
#   tclsh tests/damage_liberty.tcl
# Prints PASS damage_liberty delay_halved (...) or FAIL damage_liberty ...
source [file join [file dirname [info script]] checks common.tcl]
source [file join $root scripts char_lib.tcl]
need_env PDK_ROOT
set D [file join $root build damage_liberty]
file delete -force $D
file mkdir $D

# first logic cell (one with an output)
set cell ""
foreach c [char::cells] {
    set p [char::verilog_ports [file join $root cells $c $c.v] $c]
    if {[llength [dict get $p outputs]]} { set cell $c; break }
}
if {$cell eq ""} { die "damage_liberty: no logic cell" }
# the corner the re-simulation picks for this cell
if {[catch {exec tclsh [file join $root tests checks liberty.tcl] pick $cell} pick]} { die "damage_liberty: liberty.tcl pick: $pick" }
set corner [lindex $pick 0]
foreach co [dict keys $char::corners] {
    set f [file join $root lib spmuller__$co.lib]
    if {![file exists $f]} { result 0 damage_liberty delay_halved "lib/spmuller__$co.lib missing"; exit 1 }
    file copy -force $f $D
}
set f [file join $D spmuller__$corner.lib]
set t [readfile $f]
set i [string first "cell (\"$cell\")" $t]
set j [string first "\n    cell (" $t [expr {$i + 1}]]
if {$j < 0} { set j [string length $t] }
set body [string range $t $i $j]
set n 0
set out ""
set pos 0
while {[regexp -indices -start $pos {cell_(rise|fall) \("del_1_7_7"\) \{[^\}]*?values\(([^)]*)\)} $body all - vals]} {
    lassign $vals a b
    set v [string range $body $a $b]
    regsub -all {[0-9]+\.[0-9]+} $v {[format %.5f [expr {\0 / 2.0}]]} v
    append out [string range $body $pos [expr {$a - 1}]] [subst -novariables -nobackslashes $v]
    set pos [expr {$b + 1}]
    incr n
}
append out [string range $body $pos end]
if {!$n} { die "damage_liberty: no cell_rise / cell_fall table in $cell" }
set fh [open $f w]; fconfigure $fh -translation lf
puts -nonewline $fh "[string range $t 0 [expr {$i - 1}]]$out[string range $t [expr {$j + 1}] end]"
close $fh

proc fails {args} {
    catch {exec {*}$args 2>@1} out
    return [lsearch -all -inline -regexp [split $out \n] {^FAIL }]
}
set by {}
set r [fails tclsh [file join $root tests checks liberty.tcl] --libdir $D resim $cell]
if {[llength $r]} { lappend by liberty_resim }
set c [fails tclsh [file join $root tests checks liberty.tcl] --libdir $D committed]
if {[llength [lsearch -all -glob $c "FAIL liberty_committed lib/spmuller__$corner.lib: differs*"]]} { lappend by liberty_committed }
set ok [expr {[llength $by] == 2}]
result $ok damage_liberty delay_halved [expr {$ok ? "$cell $corner: $n tables halved, caught by [join $by {, }]" : "$cell $corner: $n tables halved, caught only by: [join $by {, }] (resim: [lindex $r 0])"}]
exit [expr {!$ok}]
