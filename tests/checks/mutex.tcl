#!/usr/bin/env tclsh
# tests/checks/mutex.tcl -- arbitration check of spmuller__mutex_1 on its
# R+C extracted netlist: mutual exclusion, glitch freedom while the latch
# is metastable, resolution time versus request separation, and the
# metastability time constant tau.
#
#   tclsh tests/checks/mutex.tcl [--report] [--corner C]... [--netlist FILE]
#
# Run from the repository root.  Corners tt (25 C, 1.8 V) and ss (100 C,
# 1.6 V) by default, one worker process per corner, in parallel; each
# worker keeps two ngspice sessions (pipe mode, models loaded once) of 11
# bench instances each and runs every sweep as one transient per session.
# --report also writes reports/mutex.md.  About 130 s CPU in all; 80 s
# wall measured on the shared 8-core machine under a load of about 60.
#
# Bench (per instance):
#   * the cell from build/spmuller__mutex_1/spmuller__mutex_1.rc.spice
#     (--netlist overrides), 5 fF on G1 and G2 (as tests/checks/sim.tcl);
#   * R1 rises at T1 = 0.2 ns, R2 at T1 + dt; smooth edges
#     VDD/2 (1 + tanh((t - Ti)/22.8 ps)), 10-90 % in 50 ps like sim.tcl's
#     edges but without PWL breakpoints, so that separations far below
#     the simulator's breakpoint resolution still move the waveform; dt is
#     a DC source (in ps) read by R2's B source, set with "alter";
#   * a four-phase environment per request: Ri falls 0.5 ns after Gi has
#     passed 0.8 VDD (an integrator on Gi, 1 V/ns, trips at 0.5 V; the
#     release edge takes about 50 ps) and stays low.  So the winner is
#     released after its grant, the loser is then granted (handover) and
#     released in turn.
#   Transient time step <= 20 ps (finer where the waveforms move).
#
# Definitions (VDD of the corner; "low" 0.1 VDD, "high" 0.9 VDD):
#   mutual exclusion  min(V(G1), V(G2)) <= 0.1 VDD over the whole transient
#                     (at every time point and, between two points, at the
#                     crossing of the linearly interpolated G1 and G2): the
#                     two grants are never both above 10 % of VDD.
#   glitch free       each grant crosses the levels exactly in the order
#                     0.1 up, 0.9 up, 0.9 down, 0.1 down, once: any
#                     partial pulse above 10 % of VDD (one that turns back
#                     before 90 %) or a second pulse fails.  In the short
#                     runs (bisection, fit: 2.8 ns, first grant only) the
#                     sequence must be a prefix of that one.
#   resolution time   t(G_w crosses VDD/2 rising) - t(R_w crosses VDD/2
#                     rising), w = the request granted first (winner).
# Sweeps:
#   grid    dt = -50..-10 step 10, -5..5 step 1, 10..50 step 10 ps, 4.2 ns
#           (both grants and the handover); R2 must win at -50 ps, R1 at
#           +50 ps, and the winner must change once;
#   bisect  the bracket where the winner changes is cut into 23 per run
#           (22 instances) until it is below 1e-18 s; the metastable point
#           dt_m is its middle;
#   fit     dt = dt_m -+ 10^(-k/2) ps, k = 0..8 (1 ps .. 100 as); each side
#           must give its own winner (R2 below dt_m, R1 above); least
#           squares t_res = t1 - tau ln(|dt - dt_m| / 1 ps) over both sides
#           (t1: resolution time 1 ps from dt_m); the fit must reach
#           R^2 >= 0.999 (a clean single-pole regeneration).
# Every instance of every sweep (grid, bisection, fit: the bisection and
# fit ones are the deepest metastable cases) must pass mutual exclusion and
# glitch freedom and give a grant (none left unresolved).
# dt_m itself is a property of the extracted netlist and the integration
# (layout asymmetry, time step): it moves by some 10 fs with the time step;
# tau moves by under 2 % (5 ps against 20 ps maximum step).
#
# Output: one line per corner
#   PASS mutex spmuller__mutex_1 <corner> (...)    FAIL mutex ...: <reason>
# exit 1 on any FAIL, 2 on bad input.
#
# How the check was verified to be able to fail (hand-written netlists in
# build/spmuller__mutex_1/damage/, --netlist):
#   * filter PMOS sources on VPWR (G1 = !n1, G2 = !n2, no filter):
#       FAIL ... grid dt = 0 ps: G1 and G2 both at 0.769 V (> 0.180 V) ...;
#       G2 level sequence {loup lodown loup hiup hidown lodown} (tt and ss)
#   * filter NMOS NF1 deleted: FAIL ... G1 and G2 both at 1.802 V (tt, ss)

set here [file dirname [file normalize [info script]]]
source [file join $here simlib.tcl]

set cell spmuller__mutex_1
set cload 5e-15
set T1 0.2e-9
set tauEdge 22.8e-12
set tstop 4.2e-9        ;# grid: both grants and releases
set tres 2.8e-9         ;# bisection and fit: the first grant only
set maxstep 20e-12
set procs 2             ;# ngspice sessions per corner
set slots 11            ;# instances per session

proc badinput {msg} { puts stderr "mutex: $msg"; exit 2 }

set report 0; set corners {}; set netlist ""; set worker 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --report  { set report 1 }
        --corner  { lappend corners [lindex $argv [incr i]] }
        --netlist { set netlist [file normalize [lindex $argv [incr i]]] }
        --worker  { set worker 1 }
        default   { badinput "usage: tclsh tests/checks/mutex.tcl \[--report\] \[--corner C\]... \[--netlist FILE\]" }
    }
}
if {![llength $corners]} { set corners {tt ss} }
if {![info exists env(PDK_ROOT)]} { badinput "PDK_ROOT not set" }
if {[auto_execok ngspice] eq ""} { badinput "ngspice: not found on PATH" }
if {$netlist eq ""} { set netlist [file normalize [file join build $cell $cell.rc.spice]] }
if {![file readable $netlist]} { badinput "$netlist: missing netlist (build the views first)" }
foreach c $corners { if {[catch {simlib::corner $c} e]} { badinput $e } }

# ================================================================ worker
# ngspice sessions: $procs persistent ngspice processes per corner (pipe
# mode), each holding $slots instances; a sweep sets every instance's
# separation with "alter" (a DC source read by the request's B source),
# runs one transient per session, all sessions in parallel, and reads the
# waveforms back with wrdata.  The models are loaded once per session.
proc open_sessions {} {
    global procs slots dir sessions
    set sessions {}
    for {set p 0} {$p < $procs} {incr p} {
        write_deck s$p $slots
        set fh [open |[list sh -c "cd '$dir' && exec ngspice -p s$p.spice 2>&1"] r+]
        fconfigure $fh -buffering line -blocking 1
        lappend sessions $fh
        send $p {}
    }
    for {set p 0} {$p < $procs} {incr p} { collect $p }
}
proc close_sessions {} {
    global sessions
    foreach fh $sessions { catch {puts $fh quit; flush $fh}; catch {close $fh} }
}
set ::mark 0
proc send {p lines} {
    global sessions
    set fh [lindex $sessions $p]
    set m "@@done[incr ::mark]"
    dict set ::marks $p $m
    foreach l $lines { puts $fh $l }
    puts $fh "echo $m"
    flush $fh
}
proc collect {p} {
    global sessions dir
    set fh [lindex $sessions $p]
    set m [dict get $::marks $p]
    set out {}
    while {1} {
        if {[gets $fh line] < 0} {
            simlib::writefile [file join $dir s$p.log] [join $out \n]
            return -code error "ngspice session $p ended (see [file join $dir s$p.log]): [simlib::ngspice_error [join $out \n]]"
        }
        lappend out $line
        if {$line eq $m} break
    }
    simlib::writefile [file join $dir s$p.log] [join $out \n]
    return [join $out \n]
}

# one sweep over the separations dts (at most procs*slots); returns a list
# of per-instance dicts (see analyse)
proc run {name dts tstop} {
    global procs slots dir maxstep
    set n [llength $dts]
    if {$n > $procs*$slots} { return -code error "sweep $name: $n points > [expr {$procs*$slots}] slots" }
    set parts {}
    for {set p 0} {$p < $procs} {incr p} {
        set part [lrange $dts [expr {$p*$slots}] [expr {$p*$slots+$slots-1}]]
        lappend parts $part
        if {![llength $part]} continue
        set cmds {}
        set k 0
        foreach dt [concat $part [lrepeat [expr {$slots-[llength $part]}] [lindex $part end]]] {
            lappend cmds [format "alter vdt_%d dc=%.17g" $k [expr {$dt*1e12}]]
            incr k
        }
        lappend cmds "destroy all" "tran 1p [format %g $tstop] 0 [format %g $maxstep]"
        set vecs {}
        for {set j 0} {$j < [llength $part]} {incr j} { lappend vecs v(r1_$j) v(r2_$j) v(g1_$j) v(g2_$j) }
        file delete [file join $dir ${name}_$p.dat]
        lappend cmds "wrdata ${name}_$p.dat [join $vecs]"
        send $p $cmds
    }
    set res {}
    set p 0
    foreach part $parts {
        if {![llength $part]} { incr p; continue }
        set out [collect $p]
        set f [file join $dir ${name}_$p.dat]
        if {![file exists $f]} {
            set e [simlib::ngspice_error $out]
            return -code error "ngspice gave no waveforms for $name (session $p)[expr {$e ne {} ? ": $e" : ""}] (see [file join $dir s$p.log])"
        }
        set fh [open $f r]
        gets $fh
        set data {}
        while {[gets $fh line] >= 0} {
            if {[string trim $line] eq ""} continue
            lappend data [regexp -all -inline {\S+} $line]
        }
        close $fh
        set j 0
        foreach dt $part { lappend res [analyse $data $j $dt [expr {$tstop < $::tstop}]]; incr j }
        incr p
    }
    return $res
}

proc write_deck {name n} {
    global cell cload T1 tauEdge dir section temp vdd sports
    set deck "* mutex session $name: $n instances\n"
    append deck [simlib::model_lines $section $temp]
    append deck ".include dut.spice\nVdd vdd 0 DC $vdd\n"
    for {set k 0} {$k < $n} {incr k} {
        # separation of R2 after R1, in ps (set by alter)
        append deck "Vdt_$k dt_$k 0 DC 0\n"
        foreach i {1 2} T [list "$T1" "$T1+v(dt_$k)*1e-12"] {
            # release integrator: 1 uA into 1 fF while G > 0.8 VDD
            append deck "Bs${i}_$k s${i}_$k 0 I = -1e-6*max(min((v(g${i}_$k)-[expr {0.8*$vdd}])/[expr {0.05*$vdd}],1),0)\n"
            append deck "Cs${i}_$k s${i}_$k 0 1f\nRs${i}_$k s${i}_$k 0 1e12\n"
            append deck [format "Br%d_%d r%d_%d 0 V = %g*0.5*(1+tanh((time-(%s))/%g))*(1-max(min((v(s%d_%d)-0.5)/0.05,1),0))\n" \
                             $i $k $i $k $vdd $T $tauEdge $i $k]
            append deck "Cl${i}_$k g${i}_$k 0 [format %g $cload]\n"
        }
        set map [dict create R1 r1_$k R2 r2_$k G1 g1_$k G2 g2_$k]
        append deck [string map [list Xdut X$k] [simlib::instance $cell $sports $map]]
    }
    append deck ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n.endc\n.end\n"
    simlib::writefile [file join $dir $name.spice] $deck
}

# crossing times of column c through level lev: list of {time dir}
proc crossings {data c lev} {
    set out {}
    set pt ""; set pv ""
    foreach row $data {
        set t [lindex $row 0]; set v [lindex $row $c]
        if {$pv ne ""} {
            if {$pv < $lev && $v >= $lev} {
                lappend out [list [expr {$pt + ($lev-$pv)*($t-$pt)/($v-$pv)}] up]
            } elseif {$pv >= $lev && $v < $lev} {
                lappend out [list [expr {$pt + ($pv-$lev)*($t-$pt)/($pv-$v)}] down]
            }
        }
        set pt $t; set pv $v
    }
    return $out
}

# short: the transient may end inside a grant pulse (bisection and fit
# runs): each grant's level sequence must then be a prefix of the full one
proc analyse {data j dt short} {
    global vdd
    set cr1 [expr {1+4*$j}]; set cr2 [expr {$cr1+1}]; set cg1 [expr {$cr1+2}]; set cg2 [expr {$cr1+3}]
    set lo [expr {0.1*$vdd}]; set hi [expr {0.9*$vdd}]; set mid [expr {0.5*$vdd}]
    set r [dict create dt $dt ok 1 why {}]
    # mutual exclusion
    # (between two time points both grants are taken as linear: where they
    # cross inside the interval, min(G1,G2) peaks at the crossing)
    set both 0.0; set tboth 0; set pd ""
    foreach row $data {
        set t [lindex $row 0]; set a [lindex $row $cg1]; set b [lindex $row $cg2]
        set m [expr {min($a, $b)}]
        if {$m > $both} { set both $m; set tboth $t }
        set d [expr {$a - $b}]
        if {$pd ne "" && $pd*$d < 0} {
            set f [expr {$pd/($pd-$d)}]
            set m [expr {$pa + $f*($a-$pa)}]
            if {$m > $both} { set both $m; set tboth [expr {$pt + $f*($t-$pt)}] }
        }
        set pd $d; set pa $a; set pt $t
    }
    dict set r both $both
    if {$both > $lo} {
        dict set r ok 0
        dict lappend r why [format "G1 and G2 both at %.3f V (> %.3f V) at %.4f ns" $both $lo [expr {$tboth*1e9}]]
    }
    # glitch freedom: exact level sequence per grant
    foreach g {1 2} c [list $cg1 $cg2] {
        set ev {}
        foreach x [crossings $data $c $lo] { lappend ev [list [lindex $x 0] "lo[lindex $x 1]"] }
        foreach x [crossings $data $c $hi] { lappend ev [list [lindex $x 0] "hi[lindex $x 1]"] }
        set seq [lmap x [lsort -real -index 0 $ev] {lindex $x 1}]
        set full {loup hiup hidown lodown}
        if {$short ? $seq ne [lrange $full 0 [llength $seq]-1] : $seq ne $full} {
            dict set r ok 0
            set peak 0.0
            foreach row $data { set peak [expr {max($peak, [lindex $row $c])}] }
            dict lappend r why [format "G%d level sequence {%s} (peak %.3f V), want one full pulse" $g $seq $peak]
        }
        set ts [lmap x [crossings $data $c $mid] {expr {[lindex $x 1] eq "up" ? [lindex $x 0] : [continue]}}]
        dict set r tg$g [lindex $ts 0]
        set tr [lmap x [crossings $data [expr {$g == 1 ? $cr1 : $cr2}] $mid] {expr {[lindex $x 1] eq "up" ? [lindex $x 0] : [continue]}}]
        dict set r tr$g [lindex $tr 0]
    }
    set t1 [dict get $r tg1]; set t2 [dict get $r tg2]
    if {$t1 eq "" && $t2 eq ""} {
        dict set r winner 0; dict set r tres ""
        dict set r ok 0
        dict lappend r why "no grant (unresolved at the end of the transient)"
    } else {
        set w [expr {$t2 eq "" || ($t1 ne "" && $t1 < $t2) ? 1 : 2}]
        dict set r winner $w
        dict set r tres [expr {[dict get $r tg$w] - [dict get $r tr$w]}]
        # the loser's peak from the start to the winner's release (its
        # grant back below 0.1 VDD): the arbitration window
        set cw [expr {$w == 1 ? $cg1 : $cg2}]; set cl [expr {$w == 1 ? $cg2 : $cg1}]
        set tend Inf
        foreach x [crossings $data $cw $lo] { if {[lindex $x 1] eq "down"} { set tend [lindex $x 0]; break } }
        set lp 0.0
        foreach row $data {
            if {[lindex $row 0] > $tend} break
            set lp [expr {max($lp, [lindex $row $cl])}]
        }
        dict set r lpeak $lp
    }
    return $r
}

proc fail_in {results} {
    foreach r $results {
        if {![dict get $r ok]} {
            return [format "dt = %.6g ps: %s" [expr {[dict get $r dt]*1e12}] [join [dict get $r why] "; "]]
        }
    }
    return ""
}

proc worker {corner} {
    global cell netlist dir section temp vdd sports tstop tres
    set cdef [simlib::corner $corner]
    set section [dict get $cdef section]; set temp [dict get $cdef temp]; set vdd [dict get $cdef vdd]
    set dir [file join build $cell mutex_$corner]
    if {$netlist ne [file normalize [file join build $cell $cell.rc.spice]]} {
        append dir _[format %08x [zlib crc32 $netlist]]
    }
    file mkdir $dir
    set sports [simlib::subckt_ports $netlist $cell]
    simlib::prepare_dir $dir $netlist
    open_sessions
    set all {}
    # ---- grid
    set grid {}
    foreach p {-50 -40 -30 -20 -10 -5 -4 -3 -2 -1 0 1 2 3 4 5 10 20 30 40 50} { lappend grid [expr {$p*1e-12}] }
    set g [run grid $grid $tstop]
    lappend all {*}$g
    set e [fail_in $g]
    if {$e ne ""} { return [dict create ok 0 msg "grid $e"] }
    # winner must be R2 for dt = -50 ps, R1 for +50 ps, one change in between
    set ws [lmap r $g {dict get $r winner}]
    if {[lindex $ws 0] != 2 || [lindex $ws end] != 1} {
        return [dict create ok 0 msg "grid: winners {$ws}: the earlier request must win at |dt| = 50 ps"]
    }
    set changes 0; set a ""; set b ""
    for {set i 1} {$i < [llength $ws]} {incr i} {
        if {[lindex $ws $i] != [lindex $ws $i-1]} {
            incr changes
            set a [lindex $grid $i-1]; set b [lindex $grid $i]
        }
    }
    if {$changes != 1} { return [dict create ok 0 msg "grid: winners {$ws} change $changes times"] }
    # ---- bisect: winner 2 at a, winner 1 at b
    set nb 0
    while {$b - $a > 1e-18 && $nb < 12} {
        incr nb
        set pts {}
        set np [expr {$::procs*$::slots}]
        for {set i 1} {$i <= $np} {incr i} { lappend pts [expr {$a + ($b-$a)*$i/($np+1.0)}] }
        set res [run bisect$nb $pts $tres]
        lappend all {*}$res
        set e [fail_in $res]
        if {$e ne ""} { return [dict create ok 0 msg "bisection $e"] }
        set na $a; set nbb $b
        foreach p $pts r $res {
            if {[dict get $r winner] == 2} { set na $p } elseif {$nbb == $b} { set nbb $p }
        }
        # non-monotonic winners (numerical noise) end the bisection
        set prev 2; set mono 1
        foreach r $res { set w [dict get $r winner]; if {$w > $prev} { set mono 0 }; set prev $w }
        if {!$mono} break
        set a $na; set b $nbb
    }
    set dtm [expr {($a+$b)/2.0}]
    # ---- fit
    set offs {}
    for {set k 0} {$k <= 8} {incr k} { lappend offs [expr {1e-12*pow(10,-$k/2.0)}] }
    set pts {}
    foreach d $offs { lappend pts [expr {$dtm - $d}] [expr {$dtm + $d}] }
    set res [run fit $pts $tres]
    lappend all {*}$res
    set e [fail_in $res]
    if {$e ne ""} { return [dict create ok 0 msg "fit $e"] }
    set xs {}; set ys {}; set fitpts {}
    foreach p $pts r $res {
        set d [expr {abs($p-$dtm)}]
        set want [expr {$p < $dtm ? 2 : 1}]
        if {[dict get $r winner] != $want} {
            return [dict create ok 0 msg [format "fit: dt_m %+.4g s %+.3g s: winner G%s, expected G%d" $dtm [expr {$p-$dtm}] [dict get $r winner] $want]]
        }
        set t [dict get $r tres]
        lappend fitpts [list [expr {$p-$dtm}] $t]
        lappend xs [expr {log($d/1e-12)}]; lappend ys $t
    }
    # least squares y = t0 + s x, tau = -s
    set n [llength $xs]; set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set s [expr {($n*$sxy-$sx*$sy)/($n*$sxx-$sx*$sx)}]
    set t0 [expr {($sy-$s*$sx)/$n}]
    set ssr 0; set sst 0; set my [expr {$sy/$n}]; set maxres 0
    foreach x $xs y $ys {
        set f [expr {$t0+$s*$x}]
        set ssr [expr {$ssr+($y-$f)**2}]; set sst [expr {$sst+($y-$my)**2}]
        set maxres [expr {max($maxres, abs($y-$f))}]
    }
    set r2 [expr {1-$ssr/$sst}]
    set tau [expr {-$s}]
    if {$r2 < 0.999 || $tau <= 0} {
        return [dict create ok 0 msg [format "fit: tau %.3g s, R^2 %.5f < 0.999: resolution time is not logarithmic in dt - dt_m" $tau $r2]]
    }
    set worst 0.0; set lpeak 0.0
    foreach r $all {
        set worst [expr {max($worst, [dict get $r both])}]
        set lpeak [expr {max($lpeak, [dict get $r lpeak])}]
    }
    set tmax [tcl::mathfunc::max {*}$ys]
    set gridtab [lmap r $g {list [dict get $r dt] [dict get $r winner] [dict get $r tres] [dict get $r both]}]
    return [dict create ok 1 corner $corner vdd $vdd temp $temp tau $tau t0 $t0 r2 $r2 maxres $maxres \
                dtm $dtm bracket [expr {$b-$a}] nbisect $nb grid $gridtab fit $fitpts \
                ninst [llength $all] worst $worst lpeak $lpeak tmax $tmax]
}

if {$worker} {
    set c [lindex $corners 0]
    if {[catch {worker $c} r]} { set r [dict create ok 0 msg $r] }
    close_sessions
    puts "RESULT [list $r]"
    exit 0
}

# ================================================================ parent
set t0 [clock milliseconds]
set pipes {}
foreach c $corners {
    set cmd [list [info nameofexecutable] [info script] --worker --corner $c --netlist $netlist]
    dict set pipes $c [open |[concat $cmd [list 2>@1]] r]
}
set results {}
set allok 1
foreach c $corners {
    set fh [dict get $pipes $c]
    set text [read $fh]
    catch {close $fh}
    if {![regexp -line {^RESULT (.*)$} $text -> r]} {
        puts "FAIL mutex $cell $c: worker gave no result: [lindex [split [string trim $text] \n] end]"
        set allok 0; continue
    }
    set r [lindex $r 0]
    dict set results $c $r
    if {![dict get $r ok]} {
        puts "FAIL mutex $cell $c: [dict get $r msg]"
        set allok 0; continue
    }
    puts [format "PASS mutex %s %s (%d instances exclusive and glitch free, worst min(G1,G2) %.1f mV, loser peak %.1f mV; dt_m %+.3f ps; tau %.1f ps, t1 %.0f ps, R^2 %.5f)" \
              $cell $c [dict get $r ninst] [expr {[dict get $r worst]*1e3}] [expr {[dict get $r lpeak]*1e3}] [expr {[dict get $r dtm]*1e12}] \
              [expr {[dict get $r tau]*1e12}] [expr {[dict get $r t0]*1e12}] [dict get $r r2]]
}
puts stderr [format "mutex: %.1f s" [expr {([clock milliseconds]-$t0)/1000.0}]]

if {$report} {
    set md "# spmuller__mutex_1: arbitration on the R+C extracted netlist\n\n"
    append md "Generated by `tclsh tests/checks/mutex.tcl --report` (do not edit by hand; "
    append md "definitions and method in the header of tests/checks/mutex.tcl). "
    append md "Netlist: `build/$cell/$cell.rc.spice` (Magic extresist R+C), 5 fF per grant, "
    append md "request edges 10-90 % in 50 ps; R1 at 0.2 ns, R2 at 0.2 ns + dt; each request "
    append md "falls 0.5 ns after its own grant has passed 0.8 VDD.\n\n"
    append md "Resolution time = grant crossing VDD/2 minus its request crossing VDD/2. "
    append md "dt_m = separation at which the winner changes (metastable point). "
    append md "Exclusion: min(V(G1), V(G2)) <= 0.1 VDD at every time point; "
    append md "glitch free: each grant crosses 10 % up, 90 % up, 90 % down, 10 % down exactly once.\n\n"
    append md "| corner | result | instances | worst min(G1,G2) | loser peak | dt_m | tau | t1 | fit R^2 | max fit residual |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach c $corners {
        if {![dict exists $results $c]} { append md "| $c | FAIL (no result) |||||||\n"; continue }
        set r [dict get $results $c]
        if {![dict get $r ok]} { append md "| $c | FAIL: [dict get $r msg] |||||||\n"; continue }
        append md [format "| %s (%s C, %s V) | PASS | %d | %.1f mV | %.1f mV | %+.4f ps | %.1f ps | %.0f ps | %.5f | %.1f ps |\n" \
                       $c [dict get $r temp] [dict get $r vdd] [dict get $r ninst] [expr {[dict get $r worst]*1e3}] [expr {[dict get $r lpeak]*1e3}] \
                       [expr {[dict get $r dtm]*1e12}] [expr {[dict get $r tau]*1e12}] [expr {[dict get $r t0]*1e12}] \
                       [dict get $r r2] [expr {[dict get $r maxres]*1e12}]]
    }
    append md "\nFit: t_res = t1 - tau ln(|dt - dt_m| / 1 ps) over |dt - dt_m| = 1 ps .. 100 as, both sides. "
    append md "Loser peak: the highest value of the grant that is not given first, from time 0 until the winner's grant "
    append md "is back below 0.1 VDD, over all instances (including the bisection ones, held longest in the metastable state). "
    append md "Worst min(G1,G2) is reached at the handover (the winner's grant falling while the other rises), "
    append md "not during metastability.\n\n"
    append md "dt_m > 0 means R2 wins an exactly simultaneous request at these conditions: the extracted layout is not exactly "
    append md "symmetric. The cell promises one clean grant, not which one. The Verilog model resolves a tie to R1; "
    append md "tests/checks/sim.tcl applies inputs that change together in declaration order, 100 ps apart (R1 first), "
    append md "far outside the metastable window, so it sees R1 win as the model says.\n"
    foreach c $corners {
        if {![dict exists $results $c] || ![dict get $results $c ok]} continue
        set r [dict get $results $c]
        append md "\n## $c: resolution time versus dt (grid)\n\n| dt (ps) | winner | t_res (ps) | max min(G1,G2) (mV) |\n|---|---|---|---|\n"
        foreach x [dict get $r grid] {
            lassign $x dt w t b
            append md [format "| %+g | G%d | %.1f | %.2f |\n" [expr {$dt*1e12}] $w [expr {$t*1e12}] [expr {$b*1e3}]]
        }
        append md "\n## $c: near the metastable point (dt_m = [format %+.5f [expr {[dict get $r dtm]*1e12}]] ps, bracket [format %.2g [dict get $r bracket]] s after [dict get $r nbisect] bisection runs)\n\n"
        append md "| dt - dt_m (s) | t_res (ps) | fit (ps) |\n|---|---|---|\n"
        foreach x [lsort -real -index 0 [dict get $r fit]] {
            lassign $x d t
            set f [expr {[dict get $r t0] - [dict get $r tau]*log(abs($d)/1e-12)}]
            append md [format "| %+.3g | %.1f | %.1f |\n" $d [expr {$t*1e12}] [expr {$f*1e12}]]
        }
    }
    file mkdir reports
    simlib::writefile reports/mutex.md $md
    puts stderr "mutex: wrote reports/mutex.md"
}
exit [expr {$allok ? 0 : 1}]
