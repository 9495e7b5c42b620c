# scripts/equiv.tcl -- the reduced condition sets against the full ones.
#
#   tclsh scripts/equiv.tcl [-j N] [--compare] [corner ...]
#
# Run by `make report` (outside CI, after `make`).  A cell that declares a
# reduction in cells/<cell>/<cell>.char (today: rail_equivalent, one
# condition per class of rail-equivalent conditions) is characterised once
# more with every condition (CHAR_FULL=1, into build/char/<corner>/<cell>_full.lib,
# N jobs at once, default 3) and every table entry of the reduced Liberty
# (build/char/<corner>/<cell>.lib, made by `make`) is compared with the full
# one (--compare: only this, on the full files already there), the
# leakage of every state too: the declaration holds if each differs by at
# most 0.5 % (of the entry,
# or of a floor of 1 ps for times, 1 fJ for energies, 0.01 fF for
# capacitances and 0.001 nW for leakage, where the entry is smaller).
# Writes reports/equiv.md; exits 1 if an entry is off.
set root [file normalize [file join [file dirname [info script]] ..]]
set ::char_no_main 1
source [file join $root scripts char_lib.tcl]
set jobs 3
set corners {}
set compareOnly 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-j"} { set jobs [lindex $argv [incr i]]
    } elseif {$a eq "--compare"} { set compareOnly 1
    } else { lappend corners [char::cornername $a] }
}
if {![llength $corners]} { set corners [dict keys $char::corners] }
set limit 0.005
set floors {cell_rise 1e-3 cell_fall 1e-3 rise_transition 1e-3 fall_transition 1e-3
            rise_power 1e-3 fall_power 1e-3 capacitance 1e-5 leakage 1e-3}

set cells {}
foreach c [char::cells] {
    if {[dict get [char::options $c] rail_equivalent]} { lappend cells $c }
}
# the full characterisations, N at a time
set queue {}
if {!$compareOnly} { foreach c $cells { foreach k $corners { lappend queue [list $c $k] } } }
set running 0
proc done {fh} {
    if {[gets $fh line] >= 0} { puts $line; return }
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        if {[catch {close $fh} err]} { puts stderr "equiv: $err"; set ::bad 1 }
        incr ::running -1; set ::tick 1
    }
}
set bad 0
while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        lassign [lindex $queue 0] c k
        set queue [lrange $queue 1 end]
        set fh [open |[list env CHAR_FULL=1 CHAR_TAG=full tclsh [file join $root scripts char.tcl] $c $k 2>@1] r]
        fconfigure $fh -blocking 0
        fileevent $fh readable [list done $fh]
        incr running
    }
    vwait ::tick
}
if {$bad} { exit 1 }

# compare: every entry of every table, leakage, pin capacitances
proc wrap {f} {
    set t [char::readfile $f]
    set w [file join [file dirname $f] _equiv_[file tail $f]]
    char::writefile $w "library (x) \{\n$t\n\}\n"
    return [char::read_liberty $w]
}
proc note {kind a b where} {
    global floors worst
    set d [expr {abs($a - $b) / max(abs($b), [dict get $floors $kind])}]
    if {![dict exists $worst $kind] || $d > [lindex [dict get $worst $kind] 0]} {
        dict set worst $kind [list $d $where $a $b]
    }
}
set rows ""
set off 0
foreach c $cells {
    foreach k $corners {
        set fr [file join $root build char $k $c.lib]
        set ff [file join $root build char $k ${c}_full.lib]
        if {![file exists $fr]} { puts stderr "equiv: $fr: missing (run make first)"; exit 2 }
        set red [dict get [wrap $fr] $c]
        set full [dict get [wrap $ff] $c]
        set worst [dict create]
        note leakage [dict get $red attrs cell_leakage_power] [dict get $full attrs cell_leakage_power] cell_leakage_power
        # the leakage of every state (when -> value)
        foreach f {fr ff} {
            set lk($f) [dict create]
            foreach {- v w} [regexp -all -inline {leakage_power \(\) \{\s*value : ([-0-9.eE+]+);\s*when : "([^"]*)";} [char::readfile [set $f]]] {
                dict set lk($f) $w $v
            }
        }
        if {[dict size $lk(fr)] != [dict size $lk(ff)]} { puts stderr "equiv: $c $k: [dict size $lk(fr)] leakage states reduced, [dict size $lk(ff)] full"; exit 1 }
        dict for {w v} $lk(ff) { note leakage [dict get $lk(fr) $w] $v "leakage when $w" }
        dict for {pin p} [dict get $full pins] {
            set rp [dict get $red pins $pin]
            if {[dict exists $p attrs capacitance]} {
                note capacitance [dict get $rp attrs capacitance] [dict get $p attrs capacitance] "$pin capacitance"
            }
            foreach kind {timing power} {
                foreach tf [dict get $p $kind] tr [dict get $rp $kind] {
                    dict for {tn tab} $tf {
                        if {$tn eq "attrs"} continue
                        set rel [expr {[dict exists $tf attrs related_pin] ? [dict get $tf attrs related_pin] : ""}]
                        set i 0
                        foreach rf [dict get $tab values] rr [dict get $tr $tn values] {
                            set j 0
                            foreach x $rf y $rr { note $tn $y $x "$rel->$pin \[$i,$j\]"; incr j }
                            incr i
                        }
                    }
                }
            }
        }
        foreach kind [lsort [dict keys $worst]] {
            lassign [dict get $worst $kind] d where a b
            set ok [expr {$d <= $limit}]
            if {!$ok} { set off 1 }
            append rows [format "| %s | %s | %s | %.3f %% | %s | %g | %g | %s |\n" $c $k $kind [expr {$d * 100}] $where $a $b [expr {$ok ? "yes" : "NO"}]]
        }
    }
}
set date [clock format [clock seconds] -format "%Y-%m-%d" -gmt 1]
set t "# Reduced condition sets against the full ones\n\n"
append t "Made by `tclsh scripts/equiv.tcl` (part of `make report`), $date.\n"
append t "Each cell below declares a reduction in its `.char` file; its Liberty was\n"
append t "characterised again with every condition (CHAR_FULL=1) and every entry\n"
append t "compared.  Largest difference per kind of entry (limit [expr {$limit * 100}] %):\n\n"
append t "| cell | corner | entry | largest difference | where | reduced | full | within |\n|---|---|---|---|---|---|---|---|\n"
append t $rows
char::writefile [file join $root reports equiv.md] $t
puts $t
exit $off
