#!/usr/bin/env tclsh
# tests/checks/lctrl_ring.tcl -- ring test of spmuller__lctrl_1 on its R+C
# extracted netlist: three controllers in a ring closed by an environment
# stage, 20 four-phase handshakes at every controller, no deadlock, cycle
# time.
#
#   tclsh tests/checks/lctrl_ring.tcl [--report] [--corner C]... [--netlist FILE]
#
# Run from the repository root.  Corners tt (25 C, 1.8 V) and ss (100 C,
# 1.6 V) by default (one ngspice run each, in parallel).  --report also
# writes reports/lctrl.md (area against the kit stand-in, protocol, ring
# results).
#
# Bench (netlist build/spmuller__lctrl_1/spmuller__lctrl_1.rc.spice):
#   C0 -> C1 -> C2 -> E -> C0      (Rout of one stage is Rin of the next,
#                                    Ain of the next is Aout of one)
#   * C0, C1, C2: the extracted cell; 2 fF of wire on every link, 20 fF on
#     each Lt (a latch enable line; about eight latch gates);
#   * E, the environment (bench, not a cell): a behavioural simple
#     controller, Eout = C(Rout2, not Ain0), that drives Rin0 and Aout2.
#     Its state is a node on 10 fF charged towards VDD (Rout2 high and
#     Ain0 low) or discharged (Rout2 low and Ain0 high) through 10 kOhm
#     and held otherwise; Eout = VDD/2 (1 + tanh((state - VDD/2)/50 mV)).
#     E starts with its state high: the one token of the ring;
#   * reset (bench): until 0.5 ns every Rin is held low and every Aout
#     high (B-source gates on the links), which forces all three
#     controllers to Rout = Ain = Lt = 0 (the DC operating point is then
#     unique); the gates release over 50 ps.
#   Transient to 80 ns (tt) / 120 ns (ss), time step <= 20 ps.
# Checks, per controller, on the 50 % crossings after the reset and before
# the last 2 ns of the transient (the fall of each Aout at the reset
# release is not counted):
#   * handshakes: Rin and Ain alternate Rin+ Ain+ Rin- Ain- (input side),
#     Rout and Aout alternate Rout+ Aout+ Rout- Aout- (output side; C2's
#     starts with Aout-: E holds the token, Aout2 = 1 at the start); at
#     least 20 complete handshakes (Rout+ ... Aout-) at every stage, else
#     "deadlock" (fewer);
#   * Ain, Rout and Lt: the same number of edges, each Ain / Lt edge in the
#     same direction as the corresponding Rout edge and between the Rout
#     edges before and after it (they are the same function; the largest
#     skew to Rout is reported: Lt carries 20 fF, Rout 2 fF + a gate);
#   * full swing: between a rising and the next falling 50 % crossing every
#     output reaches >= 0.9 VDD, between a falling and the next rising one
#     <= 0.1 VDD.
#   Cycle time: mean interval between consecutive Rout0 rising edges over
#   handshakes 2..21 (the first one includes the start-up).
# Output, one line per corner:
#   PASS lctrl_ring spmuller__lctrl_1 <corner> (20 handshakes per stage, cycle ... ns)
#   FAIL lctrl_ring spmuller__lctrl_1 <corner>: <reason>
# exit 1 on any FAIL, 2 on bad input.
#
# How the check was verified to be able to fail (hand-written netlists in
# build/spmuller__lctrl_1/damage/, --netlist; the undamaged schematic
# passes: cycle 1.05 ns tt, 1.35 ns ss):
#   * no Aout inverter, stacks gated by Aout (C(Rin, Aout)):
#       FAIL ... deadlock: only 0 0 0 complete handshakes (tt, ss)
#   * keeper and feedback pair deleted:
#       FAIL ... stage C0: Lt between 0.710 and 0.907 ns only reaches 1.398 V
#   * Lt inverter driven from Rin instead of QB:
#       FAIL ... stage C0: Lt edge 0 (down at 0.568 ns) does not follow Rout edge 0

set here [file dirname [file normalize [info script]]]
source [file join $here simlib.tcl]

set cell spmuller__lctrl_1
set nstage 3
set need 20
set cwire 2e-15
set clt 20e-15
set trst 0.5e-9
set maxstep 20e-12
set tstops {tt 80e-9 ss 120e-9}

proc badinput {msg} { puts stderr "lctrl_ring: $msg"; exit 2 }
set report 0; set corners {}; set netlist ""; set worker 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --report  { set report 1 }
        --corner  { lappend corners [lindex $argv [incr i]] }
        --netlist { set netlist [file normalize [lindex $argv [incr i]]] }
        --worker  { set worker 1 }
        default   { badinput "usage: tclsh tests/checks/lctrl_ring.tcl \[--report\] \[--corner C\]... \[--netlist FILE\]" }
    }
}
if {![llength $corners]} { set corners {tt ss} }
if {![info exists env(PDK_ROOT)]} { badinput "PDK_ROOT not set" }
if {[auto_execok ngspice] eq ""} { badinput "ngspice: not found on PATH" }
if {$netlist eq ""} { set netlist [file normalize [file join build $cell $cell.rc.spice]] }
if {![file readable $netlist]} { badinput "$netlist: missing netlist (build the views first)" }
foreach c $corners { if {[catch {simlib::corner $c} e]} { badinput $e } }

# crossing times of column c through lev: list of {time up|down}
proc crossings {data c lev} {
    set out {}; set pt ""; set pv ""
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

proc worker {corner} {
    global cell netlist nstage need cwire clt trst maxstep tstops
    set cdef [simlib::corner $corner]
    set section [dict get $cdef section]; set temp [dict get $cdef temp]; set vdd [dict get $cdef vdd]
    set tstop [expr {[dict exists $tstops $corner] ? [dict get $tstops $corner] : 120e-9}]
    set dir [file join build $cell ring_$corner]
    if {$netlist ne [file normalize [file join build $cell $cell.rc.spice]]} {
        append dir _[format %08x [zlib crc32 $netlist]]
    }
    file mkdir $dir
    set sports [simlib::subckt_ports $netlist $cell]
    foreach p {Rin Aout Rout Ain Lt} {
        if {$p ni $sports} { return [dict create ok 0 msg "$netlist: .subckt $cell has no port $p"] }
    }
    simlib::prepare_dir $dir $netlist
    set h [expr {$vdd/2}]
    set deck "* lctrl ring $corner\n[simlib::model_lines $section $temp].include dut.spice\nVdd vdd 0 DC $vdd\n"
    # reset: rst = 1 until trst, then 0 (50 ps)
    append deck [format "Brst rst 0 V = 0.5*(1-tanh((time-%g)/11.4p))\n" $trst]
    # stages: node names per stage i: rin_i (cell input), aout_i (cell
    # input), rout_i, ain_i, lt_i (cell outputs)
    for {set i 0} {$i < $nstage} {incr i} {
        set map [dict create Rin rin_$i Aout aout_$i Rout rout_$i Ain ain_$i Lt lt_$i]
        append deck [string map [list Xdut X$i] [simlib::instance $cell $sports $map]]
        append deck "Clt_$i lt_$i 0 [format %g $clt]\nCro_$i rout_$i 0 [format %g $cwire]\nCai_$i ain_$i 0 [format %g $cwire]\n"
    }
    # links with the reset gates: Rin_i = Rout_(i-1) and not rst,
    # Aout_i = Ain_(i+1) or rst; stage -1 / 3 is the environment E
    for {set i 0} {$i < $nstage} {incr i} {
        set up [expr {$i == 0 ? "eout" : "rout_[expr {$i-1}]"}]
        set dn [expr {$i == $nstage-1 ? "eout" : "ain_[expr {$i+1}]"}]
        append deck "Brin_$i rin_$i 0 V = v($up)*(1-v(rst))\n"
        append deck "Baout_$i aout_$i 0 V = v($dn) + ($vdd - v($dn))*v(rst)\n"
    }
    # environment E = C(Rout2, not Ain0), state on 10 fF through 10 kOhm
    set last [expr {$nstage-1}]
    set a "0.5*(1+tanh((v(rout_$last)-$h)/0.05))"
    set b "0.5*(1+tanh((v(ain_0)-$h)/0.05))"
    append deck "Bes 0 es I = 1e-4*( $a*(1-$b)*($vdd-v(es)) - (1-$a)*$b*v(es) )\n"
    append deck "Ces es 0 10f\nRes es 0 1e12\n.ic v(es)=$vdd\n"
    append deck "Beo eout 0 V = $h*(1+tanh((v(es)-$h)/0.05))\nCeo eout 0 [format %g $cwire]\n"
    append deck ".tran 10p [format %g $tstop] 0 [format %g $maxstep]\n"
    set vecs {}
    for {set i 0} {$i < $nstage} {incr i} { lappend vecs v(rin_$i) v(aout_$i) v(rout_$i) v(ain_$i) v(lt_$i) }
    append deck ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\nwrdata ring.dat [join $vecs]\n.endc\n.end\n"
    simlib::writefile [file join $dir ring.spice] $deck
    file delete [file join $dir ring.dat]
    set out [simlib::ngspice $dir ring.spice]
    if {![file exists [file join $dir ring.dat]]} {
        set e [simlib::ngspice_error $out]
        return [dict create ok 0 msg "ngspice gave no waveforms[expr {$e ne {} ? ": $e" : ""}] (see [file join $dir ring.out])"]
    }
    set fh [open [file join $dir ring.dat] r]; gets $fh
    set data {}
    while {[gets $fh line] >= 0} { if {[string trim $line] ne ""} { lappend data [regexp -all -inline {\S+} $line] } }
    close $fh
    # column of signal s at stage i
    set sig {rin aout rout ain lt}
    set res [dict create ok 1 corner $corner vdd $vdd temp $temp]
    set counts {}
    for {set i 0} {$i < $nstage} {incr i} {
        set col [dict create]
        foreach s $sig { dict set col $s [expr {1 + 5*$i + [lsearch $sig $s]}] }
        set ev [dict create]
        foreach s $sig {
            set x {}
            foreach c [crossings $data [dict get $col $s] $h] {
                # the reset gates release Aout (held high) at trst: that
                # fall is the end of the reset, not a handshake event
                if {$s eq "aout" && [lindex $c 0] < $trst + 100e-12} continue
                if {[lindex $c 0] > $trst/2} { lappend x $c }
            }
            dict set ev $s $x
        }
        # handshake order on each side, events before tcut (the transient
        # may end inside a handshake)
        foreach {req ack side} {rin ain input rout aout output} {
            set seq {}
            set tcut [expr {$tstop - 2e-9}]
            foreach c [dict get $ev $req] { if {[lindex $c 0] >= $tcut} continue; lappend seq [list [lindex $c 0] "$req[expr {[lindex $c 1] eq "up" ? "+" : "-"}]"] }
            foreach c [dict get $ev $ack] { if {[lindex $c 0] >= $tcut} continue; lappend seq [list [lindex $c 0] "$ack[expr {[lindex $c 1] eq "up" ? "+" : "-"}]"] }
            set seq [lmap x [lsort -real -index 0 $seq] {lindex $x 1}]
            set pat [list $req+ $ack+ $req- $ack-]
            # a side may start in its return-to-zero phase (the environment
            # holds the token: Aout2 starts high): then ack- comes first
            set k [expr {[lindex $seq 0] eq "$ack-" ? 3 : 0}]
            set k0 $k
            foreach e $seq {
                if {$e ne [lindex $pat [expr {$k % 4}]]} {
                    return [dict create ok 0 msg "stage C$i $side side: event [expr {$k-$k0}] is $e, expected [lindex $pat [expr {$k % 4}]] (sequence [lrange $seq 0 [expr {$k-$k0}]])"]
                }
                incr k
            }
            # complete handshakes: req+ ... ack- cycles, a leading lone ack-
            # not counted
            if {$side eq "output"} { lappend counts [expr {$k / 4 - ($k0 == 3)}] }
        }
        # Ain, Rout, Lt together: every Rout edge before tcut must have its
        # Ain / Lt edge
        set re [dict get $ev rout]
        set nr 0
        foreach y $re { if {[lindex $y 0] < $tcut} { incr nr } }
        foreach s {ain lt} {
            set ns [llength [dict get $ev $s]]
            if {$ns < $nr} { return [dict create ok 0 msg "stage C$i: [string totitle $s] has $ns edges, Rout $nr before [format %g [expr {$tcut*1e9}]] ns"] }
            set k 0
            foreach x [lrange [dict get $ev $s] 0 $nr-1] y [lrange $re 0 $nr-1] {
                # same direction, and before the next Rout edge: the
                # signal follows Rout phase by phase
                set nxt [expr {$k+1 < [llength $re] ? [lindex $re $k+1 0] : Inf}]
                set prv [expr {$k > 0 ? [lindex $re $k-1 0] : -Inf}]
                if {[lindex $x 1] ne [lindex $y 1] || [lindex $x 0] >= $nxt || [lindex $x 0] <= $prv} {
                    return [dict create ok 0 msg [format "stage C%d: %s edge %d (%s at %.3f ns) does not follow Rout edge %d (%s at %.3f ns)" $i [string totitle $s] $k [lindex $x 1] [expr {[lindex $x 0]*1e9}] $k [lindex $y 1] [expr {[lindex $y 0]*1e9}]]]
                }
                set sk [expr {[lindex $x 0]-[lindex $y 0]}]
                if {![dict exists $res skew_$s] || abs($sk) > abs([dict get $res skew_$s])} { dict set res skew_$s $sk }
                incr k
            }
        }
        # full swing between edges
        foreach s {rout ain lt} {
            set c [dict get $col $s]
            set edges [lmap x [dict get $ev $s] {lindex $x 0}]
            set dirs [lmap x [dict get $ev $s] {lindex $x 1}]
            for {set k 0} {$k+1 < [llength $edges]} {incr k} {
                set t0 [lindex $edges $k]; set t1 [lindex $edges $k+1]; set up [expr {[lindex $dirs $k] eq "up"}]
                set mx -1e9; set mn 1e9
                foreach row $data {
                    set t [lindex $row 0]
                    if {$t < $t0} continue
                    if {$t > $t1} break
                    set v [lindex $row $c]
                    set mx [expr {max($mx,$v)}]; set mn [expr {min($mn,$v)}]
                }
                if {$up ? $mx < 0.9*$vdd : $mn > 0.1*$vdd} {
                    return [dict create ok 0 msg [format "stage C%d: %s between %.3f and %.3f ns only reaches %.3f V (limit %s %.3f V)" $i [string totitle $s] [expr {$t0*1e9}] [expr {$t1*1e9}] [expr {$up ? $mx : $mn}] [expr {$up ? ">=" : "<="}] [expr {($up ? 0.9 : 0.1)*$vdd}]]]
                }
            }
        }
        if {$i == 0} {
            set rises [lmap x [dict get $ev rout] {expr {[lindex $x 1] eq "up" ? [lindex $x 0] : [continue]}}]
            dict set res rises $rises
        }
    }
    set mincount [tcl::mathfunc::min {*}$counts]
    dict set res counts $counts
    if {$mincount < $need} {
        return [dict create ok 0 msg [format "deadlock: only %s complete handshakes (C0 C1 C2) in %g ns, %d needed" $counts [expr {$tstop*1e9}] $need]]
    }
    set rises [dict get $res rises]
    set per [expr {([lindex $rises $need] - [lindex $rises 1]) / double($need-1)}]
    # jitter: largest deviation of one period from the mean
    set dev 0.0
    for {set k 1} {$k < $need} {incr k} {
        set p [expr {[lindex $rises $k+1]-[lindex $rises $k]}]
        set dev [expr {max($dev, abs($p-$per))}]
    }
    dict set res cycle $per
    dict set res dev $dev
    dict unset res rises
    return $res
}

if {$worker} {
    set c [lindex $corners 0]
    if {[catch {worker $c} r]} { set r [dict create ok 0 msg $r] }
    puts "RESULT [list $r]"
    exit 0
}

set t0 [clock milliseconds]
set pipes {}
foreach c $corners {
    dict set pipes $c [open |[list [info nameofexecutable] [info script] --worker --corner $c --netlist $netlist 2>@1] r]
}
set results {}; set allok 1
foreach c $corners {
    set fh [dict get $pipes $c]
    set text [read $fh]; catch {close $fh}
    if {![regexp -line {^RESULT (.*)$} $text -> r]} {
        puts "FAIL lctrl_ring $cell $c: worker gave no result: [lindex [split [string trim $text] \n] end]"
        set allok 0; continue
    }
    set r [lindex $r 0]
    dict set results $c $r
    if {![dict get $r ok]} { puts "FAIL lctrl_ring $cell $c: [dict get $r msg]"; set allok 0; continue }
    puts [format "PASS lctrl_ring %s %s (%d stages + environment, >= %d handshakes per stage (%s), cycle %.3f ns, Lt-Rout skew %+.0f ps)" \
              $cell $c $nstage $need [join [dict get $r counts] /] [expr {[dict get $r cycle]*1e9}] [expr {[dict get $r skew_lt]*1e12}]]
}
puts stderr [format "lctrl_ring: %.1f s" [expr {([clock milliseconds]-$t0)/1000.0}]]

# ---------------------------------------------------------------- report
proc lefsize {file macro} {
    set t [simlib::readfile $file]
    # (a non-greedy quantifier first makes the whole Tcl regexp non-greedy:
    # the numbers are anchored by the following BY / ;)
    if {![regexp "MACRO $macro\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $t -> w h]} { return {} }
    return [list $w $h]
}
if {$report} {
    set kitlef [file join $env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs_merged.lef]
    set ourlef [file join build $cell $cell.lef]
    set md "# spmuller__lctrl_1: simple four-phase latch controller\n\n"
    append md "Generated by `tclsh tests/checks/lctrl_ring.tcl --report` (do not edit by hand).\n\n"
    append md "## Protocol\n\n"
    append md "Furber and Day's *simple* four-phase latch control: one C-element, "
    append md "Rout = Ain = Lt = C(Rin, not Aout). Lt = 1 closes the latch: the latches are normally transparent "
    append md "and take Lt on an active-low enable (e.g. GATE_N of a transparent-low D latch). The latch closes "
    append md "with Rout+/Ain+ (data captured when the stage accepts the request) and reopens with Rout-/Ain-, "
    append md "after the next stage has acknowledged (Aout+) and the request has been withdrawn (Rin-). "
    append md "Like every simple controller, it holds at most one token in every second stage: a ring of N "
    append md "stages runs with at most N/2 data items.\n\n"
    append md "Signal transition graph (also in the header of cells/$cell/$cell.spice; * = environment):\n\n"
    append md "```\nRin+ -> Lt+    Aout- -> Lt+     (Lt+ = Rout+ = Ain+)\nAin+ -> Rin- *    Rout+ -> Aout+ *\n"
    append md "Rin- -> Lt-    Aout+ -> Lt-     (Lt- = Rout- = Ain-)\nAin- -> Rin+ *    Rout- -> Aout- *\n"
    append md "initial: Rin = Aout = 0, outputs 0\n```\n\n"
    append md "Circuit: the c2_1 C-element (series stacks, Schmitt feedback pair N2/P2, weak keeper W 0.42 L 1.0 "
    append md "gated by Rout) with its second input driven by an inverter on Aout, and three output inverters "
    append md "from the hold node QB, one per pin (Rout, Ain, Lt). 16 devices, nfet_01v8 / pfet_01v8.\n\n"
    append md "## Area\n\n| cell | width (um) | sites | area (um^2) |\n|---|---|---|---|\n"
    set ours [lefsize $ourlef $cell]
    set rows {}
    if {$ours ne ""} {
        lassign $ours w hh
        append md [format "| %s | %.2f | %d | %.2f |\n" $cell $w [expr {round($w/0.48)}] [expr {$w*$hh}]]
    }
    set kit {}
    foreach k {maj3_1 inv_1 buf_1} {
        set s [lefsize $kitlef sky130_fd_sc_hs__$k]
        if {$s eq ""} { append md "| sky130_fd_sc_hs__$k | (not found in $kitlef) |||\n"; continue }
        dict set kit $k $s
        lassign $s w hh
        append md [format "| sky130_fd_sc_hs__%s | %.2f | %d | %.2f |\n" $k $w [expr {round($w/0.48)}] [expr {$w*$hh}]]
    }
    if {[dict size $kit] == 3 && $ours ne ""} {
        set a1 0; set a2 0
        foreach k {maj3_1 inv_1} { lassign [dict get $kit $k] w hh; set a1 [expr {$a1+$w*$hh}] }
        set a2 [expr {$a1 + [lindex [dict get $kit buf_1] 0]*[lindex [dict get $kit buf_1] 1]}]
        set ao [expr {[lindex $ours 0]*[lindex $ours 1]}]
        append md [format "| stand-in A: maj3_1 + inv_1 | | | %.2f |\n| stand-in B: maj3_1 + inv_1 + buf_1 | | | %.2f |\n\n" $a1 $a2]
        append md "Kit: `\$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef` (the row this library abuts). "
        append md "Stand-in B is the kit netlist with the same pins and drive: maj3_1 with its output fed back as the "
        append md "C-element (Q = Rout = Ain), inv_1 for not Aout, and buf_1 to drive Lt (a latch-enable line should not "
        append md "hang on the maj3's own feedback node). "
        append md [format "%s: %.2f um^2 = %.0f %% of stand-in B (%s). " $cell $ao [expr {100*$ao/$a2}] [expr {$ao < $a2 ? "below" : "NOT below"}]]
        append md [format "Stand-in A (one output net for all three signals, no separate Lt driver) is %.2f um^2: the cell is %s it " $a1 [expr {$ao < $a1 ? "below" : "NOT below"}]]
        append md "(three output drivers, the Aout inverter and the keeper column (NK L 1.8) cost 15 sites; sharing one driver between two "
        append md "pins would need a library rule for two pins on one net).\n\n"
    }
    append md "Keeper: NK W 0.42 L 1.8 (the reset fight, a two-high PMOS stack against NK, fails at ss / sf, -40 C, 1.6 V "
    append md "with L 1.0), PK W 0.42 L 1.0: with PK at L 1.8 the ring fails at tt, because when Rin rises soon after "
    append md "Rout falls, N1 shares QB's charge with X (held at Rin = 0 by the feedback device) and only PK restores QB. "
    append md "The Schmitt feedback pair N2 / P2 has its far terminal on Rin (not on the rails): no static current in any "
    append md "hold state.\n\n"
    append md "## Ring test (R+C extracted netlist)\n\n"
    append md "Three controllers C0 -> C1 -> C2 closed through a behavioural environment stage E = C(Rout2, not Ain0) "
    append md "that holds the one token; 2 fF per link, 20 fF on each Lt; bench reset forces all controllers to 0 "
    append md "until 0.5 ns. Method and pass criteria: header of tests/checks/lctrl_ring.tcl.\n\n"
    append md "| corner | result | complete handshakes C0/C1/C2 | cycle time (Rout0 rise to rise) | largest period deviation | largest Lt - Rout skew | largest Ain - Rout skew |\n|---|---|---|---|---|---|---|\n"
    foreach c $corners {
        if {![dict exists $results $c]} { append md "| $c | FAIL (no result) | | | |\n"; continue }
        set r [dict get $results $c]
        if {![dict get $r ok]} { append md "| $c | FAIL: [dict get $r msg] | | | |\n"; continue }
        append md [format "| %s (%s C, %s V) | PASS | %s | %.3f ns | %.1f ps | %+.0f ps | %+.0f ps |\n" $c [dict get $r temp] [dict get $r vdd] \
                       [join [dict get $r counts] /] [expr {[dict get $r cycle]*1e9}] [expr {[dict get $r dev]*1e12}] \
                       [expr {[dict get $r skew_lt]*1e12}] [expr {[dict get $r skew_ain]*1e12}]]
    }
    file mkdir reports
    simlib::writefile reports/lctrl.md $md
    puts stderr "lctrl_ring: wrote reports/lctrl.md"
}
exit [expr {$allok ? 0 : 1}]
