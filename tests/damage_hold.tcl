# Floating-hold damage: copies of a C-element whose hold path is broken must
# fail the checks that watch the hold states, each by the cause it was
# built for, after the undamaged cell has passed the same checks with the
# same options.
#   tclsh tests/damage_hold.tcl <cell> <corner>
# The hold path is what the cell's .char declares (`keepers NK PK`: the
# schematic's device names); tests/checks/netmap.tcl finds those devices in
# the extracted netlists, so the copies follow the cell when it is redrawn.
# Copies (build/damage/hold/<cell>_<corner>/<case>/), each of the R+C
# netlist, the LVS netlist and the hand schematic alike (LVS of the damaged
# LVS netlist against the damaged schematic must match: the damage is a
# consistent circuit, not an extraction accident):
#   keeperless   every declared keeper removed: static must fail (a hold
#                pair's output off its rail, or its current over the limit)
#                and so must sim (a hold step's output off its rail);
#   onevector_<input>, one per input: the first keeper cut by a series
#                device of its own type (W 0.42, L 0.15) gated by that
#                input, so that it keeps QB only in the hold vectors where
#                the input is 1: static must fail, whichever vector is the
#                cut one.  A cell whose keeper is conditional (each path
#                already serves one vector) declares per input the device
#                of its hold path to cut (`onevector <input> <device>` in
#                its .char: the path of the vector where that input is 0).
#                (sim's static copy holds one vector per state, so it
#                sees at most one of the two copies: sim is not asked.)
# Any other outcome (a check that passes, "no ngspice measurement", a
# crash, a missing file) fails the test.
source [file dirname [info script]]/checks/common.tcl
source [file dirname [info script]]/checks/netmap.tcl
source [file dirname [info script]]/checks/simlib.tcl
set ::char_no_main 1
source [file dirname [info script]]/../scripts/char_lib.tcl
need_env PDK_ROOT
cd $root
lassign $argv cell corner
if {[llength $argv] != 2} { die "usage: tclsh tests/damage_hold.tcl <cell> <corner>" }
known_cell $cell
set keepers [dict get [char::options $cell] keepers]
if {![llength $keepers]} { die "damage_hold: cells/$cell/$cell.char declares no keepers" }
set sch cells/$cell/$cell.spice
set rc build/$cell/$cell.rc.spice
set lvs build/$cell/$cell.lvs.spice
foreach f [list $sch $rc $lvs] { if {![file readable $f]} { die "damage_hold: $f: missing (make build/$cell/$cell.gds)" } }
set ins [dict get [simlib::verilog_ports cells/$cell/$cell.v $cell] inputs]
set D build/damage/hold/${cell}_$corner
file delete -force $D
file mkdir $D

# the three views as {ports devices} and each one's map to the schematic
set S [netmap::read $sch $cell]
set views {}
foreach {v f} [list rc $rc lvs $lvs sch $sch] {
    set V [netmap::read $f $cell]
    if {[catch {netmap::match $S $V} m]} { die "damage_hold: $f: $m" }
    dict set views $v [list $f $V $m]
}
set sdevs [lindex $S 1]
proc sdev {name} {
    foreach d $::sdevs { if {[dict get $d name] eq $name} { return $d } }
    die "damage_hold: $::sch: no device $name (cells/$::cell/$::cell.char keepers)"
}
foreach k $keepers { sdev $k }
set cuts [dict get [char::options $cell] onevector]
dict for {g k} $cuts {
    if {$g ni $ins} { die "damage_hold: cells/$cell/$cell.char: onevector $g: not an input of $cell" }
    sdev $k
}

# one edited copy of each view: drop = keeper names removed; cut = keeper
# name whose rail terminal gets a series device gated by input $gate
proc edit {case drop cut gate} {
    global views D cell
    file mkdir $D/$case
    foreach v {rc lvs sch} {
        lassign [dict get $views $v] f V m
        set fh [open $f]; set lines [split [read $fh] \n]; close $fh
        set devs [lindex $V 1]
        set kill [lmap n $drop {dict get [lindex $devs [dict get $m $n]] line}]
        set out {}
        set i 0
        foreach l $lines {
            if {$i in $kill} { incr i; continue }
            if {$cut ne "" && $i == [dict get [lindex $devs [dict get $m $cut]] line]} {
                set d [lindex $devs [dict get $m $cut]]
                # the terminal on a rail port (a keeper's source) moves to
                # a new node; the series device joins it to the rail
                set toks [split [regsub -all {\s+} [string trim $l] " "] " "]
                set ports [lindex $V 0]
                set at -1
                foreach ti {1 3} t {d s} { if {[dict get $d $t] in $ports} { set at $ti; break } }
                if {$at < 0} { die "damage_hold: $f: $cut has no terminal on a port" }
                set rail [lindex $toks $at]
                set body [lindex $toks 4]
                lset toks $at holdcut
                lappend out [join $toks " "]
                lappend out "Xholdcut holdcut $gate $rail $body [dict get $d model] w=0.42 l=0.15"
                incr i; continue
            }
            lappend out $l
            incr i
        }
        set fh [open $D/$case/[file tail $f] w]; puts -nonewline $fh [join $out \n]; close $fh
    }
    return $D/$case
}

proc run {args} {
    set rc [catch {exec tclsh {*}$args 2>@1} out]
    return [list $rc [lsearch -inline -regexp [split $out \n] {^(PASS|FAIL) }] [lindex [split [string trim $out] \n] end]]
}
set why {}
set seen {}
# the undamaged cell first, the same checks with the same options
set twins {}
foreach chk {static sim} {
    lassign [twin $chk $cell $corner] line how
    if {![string match "PASS *" $line]} { lappend why "precondition: the undamaged $cell fails $chk $corner ($how): [expr {$line ne "" ? $line : "no verdict"}]" }
    lappend twins "$chk passes ($how)"
}
if {[llength $why]} { result 0 damage hold_$cell\_$corner [join $why {; }]; exit 1 }

# a FAIL line of the kind a broken hold path causes: an output off its rail
# (with the volts) or a current over the limit (with the amperes)
proc floating {chk line} {
    if {$chk eq "static"} {
        return [regexp {^FAIL static \S+ \S+: state .*(reaches [-0-9.]+ V while held|draws [-0-9.]+ [pnu]A .* at its steady state).*limit} $line]
    }
    # a hold step that loses its state: at its end, over its 10 us, or in
    # its 10 s static copy
    return [regexp {^FAIL sim \S+ \S+: hold step \d+ .*measured [-0-9.]+ V (at end|worst over|after \S+ s \(static copy\))} $line]
}
set cases [list keeperless [edit keeperless $keepers {} {}] {static sim} {}]
foreach g $ins {
    set k [expr {[dict exists $cuts $g] ? [dict get $cuts $g] : [lindex $keepers 0]}]
    lappend cases onevector_$g [edit onevector_$g {} $k $g] {static} {}
}
foreach {case dir must may} $cases {
    # the copy is a consistent circuit: its LVS netlist matches its schematic
    lassign [run tests/checks/lvs.tcl $cell --layout $dir/$cell.lvs.spice --schematic $dir/$cell.spice --out $dir] rc line last
    if {$rc} { lappend why "$case: damaged LVS netlist and schematic do not match: [expr {$line ne "" ? $line : $last}]" }
    foreach chk [concat $must $may] {
        lassign [run tests/checks/$chk.tcl $cell $corner --netlist $dir/$cell.rc.spice] rc line last
        set caught [expr {$rc && [floating $chk $line]}]
        if {$chk in $must && !$caught} {
            lappend why "$case: $chk [expr {$line eq "" ? "gave no verdict: $last" : "did not fail by a floating hold: $line"}]"
        }
        lappend seen "$case [expr {$caught ? "caught" : "not seen"}] by $chk[expr {$caught ? " ([regsub {^FAIL \S+ \S+ \S+: } $line {}])" : ""}]"
    }
}
result [expr {![llength $why]}] damage hold_$cell\_$corner [expr {[llength $why] ? [join $why {; }] : "keepers [join $keepers {, }]; undamaged: [join $twins {, }]; [join $seen {; }]"}]
exit [expr {[llength $why] ? 1 : 0}]
