# Shared helpers for the check scripts (tclsh).
set ::root [file normalize [file dirname [info script]]/../..]
set ::magicrc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

proc result {ok check subject {detail ""}} {
    if {$ok} {
        puts "PASS $check $subject[expr {$detail ne "" ? " ($detail)" : ""}]"
    } else {
        puts "FAIL $check $subject: $detail"
    }
    flush stdout
    return $ok
}

# one-line error naming the file and the cause, exit 2
proc die {msg} { puts stderr $msg; exit 2 }

proc need_env {v} {
    global env
    if {![info exists env($v)] || $env($v) eq ""} { die "check: \$$v is not set" }
}

proc known_cell {cell} {
    if {![file isdirectory $::root/cells/$cell]} { die "check: cells/$cell: unknown cell" }
}

proc run_magic {script envs} {
    global env
    set saved {}
    foreach {k v} $envs {
        if {[info exists env($k)]} { dict set saved $k $env($k) }
        set env($k) $v
    }
    # run in an empty folder of its own: Magic finds cells in its working
    # directory first, and a stray .mag there must never shadow a cell
    set here [pwd]
    set cwd $::root/build/.magic/[pid]
    file mkdir $cwd
    cd $cwd
    set rc [catch {exec magic -dnull -noconsole -rcfile $::magicrc $script 2>@1} out]
    cd $here
    file delete -force $cwd
    # restore element by element (unsetting the whole env array unlinks it)
    foreach {k v} $envs {
        if {[dict exists $saved $k]} { set env($k) [dict get $saved $k] } else { unset env($k) }
    }
    return [list $rc $out]
}

# every view of a copy of <cell> (its .mag in <dir>) into <dir>/views, by
# the same driver as the build (scripts/magicviews.tcl); dies with the
# driver's one-line error on failure
proc copy_views {cell dir} {
    if {[catch {exec tclsh $::root/scripts/magicviews.tcl $cell $dir/views $dir 2>@1} err]} {
        die "damage: $dir: extraction failed: [lindex [split [string trim $err] \n] end]"
    }
    return $dir/views
}

proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# KLayout with the kit's deck, feol/beol/offgrid on; returns the number of items
proc klayout_drc {gds top report} {
    global env
    set deck $env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
    file delete -force $report
    if {[catch {exec klayout -b -r $deck -rd input=[file normalize $gds] -rd top_cell=$top \
            -rd report=[file normalize $report] -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 2>@1} out]} {
        if {![file exists $report]} { return -code error "klayout failed on $gds: [lindex [split $out \n] end]" }
    }
    if {![file exists $report]} { return -code error "klayout wrote no report for $gds" }
    set t [readfile $report]
    set items [regexp -all {<item>} $t]
    set cats {}
    foreach {- c} [regexp -all -inline {<item>\s*<tags[^>]*>(?:[^<]*</tags>)?\s*<category>([^<]*)</category>} $t] { dict incr cats $c }
    return [list $items $cats]
}
