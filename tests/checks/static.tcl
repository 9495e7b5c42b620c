# tests/checks/static.tcl -- static (hold-state) supply current of a logic cell.
#
#   tclsh tests/checks/static.tcl <cell> [corner] [--netlist FILE] [--verilog FILE] [--limit AMPS] [--part K/N]
#
# Run from the repository root; corner defaults to tt (corners as in
# tests/checks/simlib.tcl).  Needs $PDK_ROOT, ngspice, iverilog, vvp.
#
# What it checks.  A static CMOS cell must draw only leakage in every stable
# state.  The Verilog model cells/<cell>/<cell>.v is explored with Icarus
# (simlib::explore, as tests/checks/sim.tcl does); every hold pair (state s
# reachable from the reset vector, input vector v with f(s, v) = s) gets its
# own copy of the R+C extracted netlist build/<cell>/<cell>.rc.spice, with its
# own VPWR and VPB sources, driven by simlib::hold_path (a vector that forces
# s, then one input change per 10 ns through vectors that keep s, ending at
# v).  After the last edge the cell settles for 1 us; the current is the mean
# over the following 1 us (time step at most 100 ns) of
#     I = I(VPWR) + I(VPB) + I(inputs held at VDD)
# i.e. the current drawn from every source at VDD.  Every source is at 0 or
# VDD, so every DC path, also one that starts at a high input (the C-elements'
# feedback transistors end on an input), draws its current from one of these;
# I * VDD is the static power.
#
# Limit: 100 nA at corners up to 50 C (tt 25 C, ff and the cold corners
# -40 C), 1 uA at the 100 C corners (ss, sf, fs); --limit overrides.  Why:
# a hold state without a DC path draws only the subthreshold / junction
# leakage of its off devices; a DC path through on devices (channels with
# full gate drive, VPWR -> VGND or high input -> VGND) draws tens of uA.
# Measured on the extracted netlists of 2026-12 (every logic cell, every
# hold state):
#                    leakage, cells without DC path    DC path (C-elements
#                    (max over cells and states)       before the fix, min)
#   tt  25 C 1.8 V   1.2 nA (lctrl_1)                  44.9 uA
#   ss 100 C 1.6 V   7.2 nA (lctrl_1)                  29.5 uA
#   sf 100 C 1.6 V   9.1 nA (lctrl_1)                  28.8 uA (sf and fs)
#   fs 100 C 1.6 V   128 nA (lctrl_1; c2_1 38 nA)
#   ff -40 C 1.95 V  0.3 nA (lctrl_1, mutex_1; others not run)
# 100 nA is 80x above the worst leakage at 25 C and 450x below the weakest
# DC path; at 100 C leakage grows ~100x (fast NMOS), so there 1 uA: 7.8x
# above the worst leakage (fs) and 29x below the weakest DC path.  Neither
# limit can pass a DC path or fail on leakage.
#
# --part K/N: only decks K, K+N, K+2N, ... (of 64 pairs each, numbered from
# 1), so that the runner can spread a cell with many hold pairs over N jobs
# (a cell says so in cells/<cell>/<cell>.char: static_parts N); a part
# without a deck is bad input.
# Output: "PASS static <cell> <corner>[ part K/N] max I=... in state ..." (exit 0),
# "FAIL static <cell> <corner>: state ... draws ..." (exit 1); bad input
# (unknown cell or corner, missing netlist or model, no ngspice) gives one
# line naming the file on stderr, exit 2.  Cells without signal pins
# (tap, fill, decap) print nothing and exit 0 (sim.tcl bounds their DC
# leakage).  Work files: build/<cell>/static_<corner>[_<crc>]/.
#
# Verified to fail (by hand, 2026-12):
#   * unfixed netlists (feedback pair on the rails; copies of the R+C
#     netlists before the fix) of c2_1, c2_2, c2r_1, c3_1, ac2_1, drcd2_1,
#     lctrl_1, tt: FAIL, e.g.
#       FAIL static spmuller__c2_1 tt: state Q=0, inputs A=0 B=1 draws 120 uA
#       (VPWR 120 uA) > 100 nA (and 1 more of 6 hold pairs)
#     (ss: 64.3 uA); the fixed netlists pass (c2_1 tt max 316 pA, ss 1.9 nA);
#   * a copy of the fixed c2_1 netlist with "Rbroken VPWR VGND 100k" added
#     before .ends: FAIL at tt (18 uA in all 6 hold states) and ss (16 uA);
#   * unknown cell or corner, missing netlist: exit 2, one line naming it.
# Settling: 2 us against 200 us on the fixed c2_1: every hold current
# within 6 pA.  1 us + 1 us with 100 ns steps against 2 us + 2 us with 20 ns
# steps (drcd4_1 tt, all 430 hold pairs): every current within 60 pA (max
# 1.53 -> 1.54 nA), 254 s -> 167 s; the limits are 100 nA / 1 uA.
# Runtime: 3-8 s per cell and corner on an idle core; drcd4_1 (430 hold
# pairs, 7 decks of 64, each deck about 6 s of model loading and 7 s of
# netlist expansion) 167 s at tt.

set here [file dirname [file normalize [info script]]]
source [file join $here simlib.tcl]

set settle   1e-6     ;# after the last input edge (see "Settling" above)
set window   1e-6     ;# averaging window after settling
set stepT    10e-9    ;# per input change on the hold path
set edge     100e-12
set tmax     100e-9   ;# largest time step (see "Settling" above)
set limit    ""       ;# default from the corner's temperature, see header

proc usage {} {
    puts stderr "usage: tclsh tests/checks/static.tcl <cell> \[corner\] \[--netlist FILE\] \[--verilog FILE\] \[--limit AMPS\] \[--part K/N\]"
    exit 2
}
proc badinput {msg} { puts stderr "static: $msg"; exit 2 }
proc guarded {body} {
    set rc [catch {uplevel 1 $body} res opts]
    if {$rc == 1} {
        set code [dict get $opts -errorcode]
        if {[lrange $code 0 1] eq {SIM BADINPUT}} { badinput $res }
        if {[lrange $code 0 1] eq {SIM FAIL}} { fail $res }
        return -options $opts $res
    }
    return $res
}
proc fail {msg} {
    global cell corner partK partN
    puts "FAIL static $cell $corner[expr {$partN > 1 ? " part $partK/$partN" : ""}]: $msg"; exit 1
}
proc fmtA {a} {
    set x [expr {abs($a)}]
    if {$x >= 1e-6} { return [format "%.3g uA" [expr {$a*1e6}]] }
    if {$x >= 1e-9} { return [format "%.3g nA" [expr {$a*1e9}]] }
    return [format "%.3g pA" [expr {$a*1e12}]]
}

# ---------------------------------------------------------------- arguments
set args $argv
if {![llength $args] || [string match -* [lindex $args 0]]} usage
set cell [lindex $args 0]; set args [lrange $args 1 end]
set corner tt
if {[llength $args] && ![string match -* [lindex $args 0]]} {
    set corner [lindex $args 0]; set args [lrange $args 1 end]
}
set netlist ""; set vfile ""
set partK 1; set partN 1
foreach {opt val} $args {
    if {$val eq ""} usage
    switch -- $opt {
        --netlist { set netlist $val }
        --verilog { set vfile $val }
        --limit   { if {![string is double -strict $val] || $val <= 0} usage; set limit $val }
        --part    {
            if {![regexp {^(\d+)/(\d+)$} $val -> partK partN] || $partK < 1 || $partK > $partN} usage
        }
        default   usage
    }
}
if {![info exists env(PDK_ROOT)]} { badinput "PDK_ROOT not set" }
if {![file isdirectory [file join cells $cell]]} {
    badinput "cells/$cell: unknown cell (no such directory; run from the repository root)"
}
if {[catch {simlib::corner $corner} cdef]} { badinput $cdef }
set section [dict get $cdef section]
set temp    [dict get $cdef temp]
set vdd     [dict get $cdef vdd]
if {$limit eq ""} { set limit [expr {$temp > 50 ? 1e-6 : 100e-9}] }
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} { badinput "$tool: not found on PATH" }
}
set overrides [expr {$netlist ne "" || $vfile ne ""}]
if {$vfile eq ""} { set vfile [file join cells $cell $cell.v] }
if {![file readable $vfile]} { badinput "$vfile: missing Verilog model" }
set vfile [file normalize $vfile]
set dir [file join build $cell static_$corner]
if {$overrides} {
    append dir _[format %08x [zlib crc32 "[file normalize $netlist]|$vfile"]]
}
if {$partN > 1} { append dir _p${partK}of$partN }
file mkdir $dir

guarded {simlib::compile_check $vfile $cell $dir}
set ports [guarded {simlib::verilog_ports $vfile $cell}]
set ins  [dict get $ports inputs]
set outs [dict get $ports outputs]
if {![llength $ins] && ![llength $outs]} { exit 0 }   ;# tap / fill / decap

if {$netlist eq ""} { set netlist [file join build $cell $cell.rc.spice] }
if {![file readable $netlist]} { badinput "$netlist: missing R+C netlist (build the views first)" }
set sports [guarded {simlib::subckt_ports $netlist $cell}]
foreach p [concat $ins $outs VPWR VGND] {
    if {$p ni $sports} { fail "port $p missing from .subckt $cell in $netlist" }
}
set t0 [clock milliseconds]

# ---- hold pairs of the model
set m [guarded {simlib::explore $vfile $cell $ins $outs $dir}]
if {[catch {simlib::build_walk $m} w]} { badinput "$vfile: model cannot be walked: $w" }
set reach [dict get $w reach]
set f [dict get $m f]
set ni [llength $ins]
proc vecstr {v} {
    global ins ni
    set r {}; set b [expr {$ni-1}]
    foreach p $ins { lappend r "$p=[expr {($v >> $b) & 1}]"; incr b -1 }
    return [join $r " "]
}
proc statestr {s} {
    global outs
    set r {}
    foreach p $outs c [split $s ""] { lappend r "$p=$c" }
    return [join $r " "]
}
set pairs {}
foreach s $reach {
    foreach v [dict get $m vectors] {
        if {[dict get $f $s,$v] ne $s} continue
        set path [simlib::hold_path $m $reach $s $v]
        if {![llength $path]} {
            # no forcing vector for s: walk from the reset state
            set r [simlib::bfs $m [dict get $w s0] [dict get $w v0] \
                       [list apply {{ts th s u} {expr {$s eq $ts && $u == $th}}} $s $v] 1]
            if {$r eq ""} {
                badinput "$vfile: no single-input path to hold vector [vecstr $v] in state $s"
            }
            set path [concat [dict get $w v0] [lindex $r 1]]
        }
        lappend pairs [list $s $v $path]
    }
}
if {![llength $pairs]} { badinput "$vfile: model has no hold state" }

# ---- deck: one copy of the cell per hold pair, own supplies
proc instance {k} {
    global cell sports ins outs
    set nodes {}
    foreach p $sports {
        switch -- $p {
            VPWR { lappend nodes vp$k }
            VPB  { lappend nodes vb$k }
            VGND - VNB { lappend nodes 0 }
            default {
                if {$p in $ins} { lappend nodes i${k}_$p
                } elseif {$p in $outs} { lappend nodes o${k}_$p
                } else { lappend nodes nc${k}_$p }
            }
        }
    }
    return "X$k [join $nodes] $cell\n"
}
guarded {simlib::prepare_dir $dir $netlist}
# Pairs in order of the length of their input path, so that a chunk of
# short paths does not ride through the long walks of others: each deck
# ends settle + window after its own last edge.
set pairs [lsort -integer -index 3 [lmap pr $pairs {linsert $pr end [llength [lindex $pr 2]]}]]
# One deck per chunk of at most $chunk pairs, solved with KLU: the 430
# pairs of drcd4_1 in one deck with ngspice's default sparse solver took
# 30 min at tt; a chunk of 24 took 31 s with it and 7 s with KLU (every
# current within 1e-4 of the default solver's).  Only the measured
# vectors are saved.
set chunk [expr {[info exists env(STATIC_CHUNK)] ? $env(STATIC_CHUNK) : 64}]
if {$partN > 1} {
    # this part's decks, in order: every chunk-th slice d with d % N = K - 1
    set ndeck [expr {([llength $pairs] + $chunk - 1) / $chunk}]
    if {$partK > $ndeck} { badinput "part $partK/$partN: $cell has only $ndeck deck(s) of $chunk hold pairs" }
    set mine {}
    for {set d [expr {$partK - 1}]} {$d < $ndeck} {incr d $partN} {
        lappend mine {*}[lrange $pairs [expr {$d * $chunk}] [expr {$d * $chunk + $chunk - 1}]]
    }
    set pairs $mine
}
set mv [dict create]
set out ""
for {set c0 0} {$c0 < [llength $pairs]} {incr c0 $chunk} {
    set cpairs [lrange $pairs $c0 [expr {$c0+$chunk-1}]]
    set tlast [expr {[lindex $cpairs end 3]*$stepT}]
    set tfrom [expr {$tlast + $settle}]
    set tstop [expr {$tfrom + $window}]
    set deck "* static $cell $corner: pairs $c0..[expr {$c0+[llength $cpairs]-1}] of [llength $pairs] hold pairs\n"
    append deck [simlib::model_lines $section $temp]
    append deck ".include dut.spice\n"
    set meas ""
    set saves {}
    set k $c0
    foreach pr $cpairs {
        lassign $pr s v path
        append deck "Vp$k vp$k 0 DC $vdd\nVb$k vb$k 0 DC $vdd\n"
        append meas [format ".meas tran ip%d AVG i(vp%d) FROM=%.10g TO=%.10g\n" $k $k $tfrom $tstop]
        append meas [format ".meas tran ib%d AVG i(vb%d) FROM=%.10g TO=%.10g\n" $k $k $tfrom $tstop]
        lappend saves i(vp$k) i(vb$k)
        set pwls [simlib::path_pwl $path $ins $vdd $stepT $edge]
        foreach p $ins {
            append deck "Vi${k}_$p i${k}_$p 0 PWL([join [dict get $pwls $p] { }])\n"
            append meas [format ".meas tran ii%d_%s AVG i(vi%d_%s) FROM=%.10g TO=%.10g\n" $k $p $k $p $tfrom $tstop]
            lappend saves i(vi${k}_$p)
        }
        foreach p $outs {
            append deck "Cl${k}_$p o${k}_$p 0 5f\n"
            append meas [format ".meas tran vo%d_%s FIND v(o%d_%s) AT=%.10g\n" $k $p $k $p $tstop]
            lappend saves v(o${k}_$p)
        }
        append deck [instance $k]
        incr k
    }
    append deck ".option klu\n"
    foreach sv $saves { append deck ".save $sv\n" }
    append deck [format ".tran 10p %.10g 0 %g\n" $tstop $tmax]
    append deck $meas
    append deck ".end\n"
    set dname [expr {[llength $pairs] > $chunk ? "static_$c0.spice" : "static.spice"}]
    simlib::writefile [file join $dir $dname] $deck
    puts stderr "deck: [file join $dir $dname]"
    set o [simlib::ngspice $dir $dname]
    append out $o
    foreach {- n x} [regexp -all -inline -line {^\s*((?:ip|ib|ii|vo)\S*)\s*=\s*([-+0-9.eE]+)} $o] {
        dict set mv [string tolower $n] $x
    }
}

# ---- evaluate
set worst -1e9; set worstk -1; set bad {}
set k 0
foreach pr $pairs {
    lassign $pr s v path
    set need [list ip$k ib$k]
    foreach p $ins { lappend need [string tolower ii${k}_$p] }
    foreach p $outs { lappend need [string tolower vo${k}_$p] }
    foreach n $need {
        if {![dict exists $mv $n]} {
            set e [simlib::ngspice_error $out]
            fail "no ngspice measurement $n[expr {$e ne {} ? ": $e" : ""}] (see [file join $dir static*.out])"
        }
    }
    # the copy must hold the state, or the current belongs to another state
    set j 0
    foreach p $outs {
        set want [string index $s $j]; set x [dict get $mv [string tolower vo${k}_$p]]
        if {($want && $x < 0.9*$vdd) || (!$want && $x > 0.1*$vdd)} {
            fail [format "state %s, inputs %s: %s = %.3f V, does not hold" [statestr $s] [vecstr $v] $p $x]
        }
        incr j
    }
    set ivp [expr {-[dict get $mv ip$k]}]
    set i [expr {$ivp - [dict get $mv ib$k]}]
    set b [expr {$ni-1}]
    foreach p $ins {
        if {($v >> $b) & 1} { set i [expr {$i - [dict get $mv [string tolower ii${k}_$p]]}] }
        incr b -1
    }
    puts stderr [format "static: state %s inputs %s: I = %s (VPWR %s)" [statestr $s] [vecstr $v] [fmtA $i] [fmtA $ivp]]
    if {$i > $worst} { set worst $i; set worstk $k }
    if {$i > $limit} { lappend bad [format "state %s, inputs %s draws %s (VPWR %s)" [statestr $s] [vecstr $v] [fmtA $i] [fmtA $ivp]] }
    incr k
}
set secs [expr {([clock milliseconds]-$t0)/1000.0}]
if {[llength $bad]} {
    puts "FAIL static $cell $corner[expr {$partN > 1 ? " part $partK/$partN" : ""}]: [lindex $bad 0] > [fmtA $limit] limit[expr {[llength $bad] > 1 ? " (and [expr {[llength $bad]-1}] more of [llength $pairs] hold pairs)" : ""}]"
    exit 1
}
lassign [lindex $pairs $worstk] s v
puts [format "PASS static %s %s%s max I=%s in state %s, inputs %s (%d hold pairs, limit %s, %.0f s)" \
          $cell $corner [expr {$partN > 1 ? " part $partK/$partN" : ""}] [fmtA $worst] [statestr $s] [vecstr $v] [llength $pairs] [fmtA $limit] $secs]
exit 0
