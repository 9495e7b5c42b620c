# scripts/char.tcl -- Liberty characterisation of the spmuller cells.
#
#   tclsh scripts/char.tcl <cell> <corner>       one cell at one corner:
#         build/char/<corner>/<cell>.lib (the cell group) from an ngspice run
#         on build/<cell>/<cell>.rc.spice (build the views first)
#   tclsh scripts/char.tcl --merge <corner> [--out FILE]
#         assemble build/char/<corner>/*.lib (every cell of cells/) into
#         FILE (default build/lib/spmuller__<corner>.lib)
#   tclsh scripts/char.tcl --all [-j N] [--out DIR] [corner ...] [-- cell ...]
#         everything: every (cell, corner) in parallel (N jobs, default 2),
#         then the merges into DIR (default build/lib)
# Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 (or tt, ss, ff).
#
# Method (one ngspice process per cell and corner, models loaded once):
#   * The cell's behaviour comes from its Verilog model (scripts/char_lib.tcl
#     explores it as a state machine over the outputs): the timing arcs are
#     every (input edge -> output edge) that flipping one input from a stable
#     (state, inputs) pair produces, with every such pair as a sensitising
#     condition.  A walk of single-input changes from a forcing vector (all
#     inputs low for a C-element) visits every condition of every arc and one
#     non-switching change of each input edge.  Dual-rail cells: legal codes
#     only, and with rail_equivalent in cells/<cell>/<cell>.char one
#     condition per rail class (char::railpairs, char::reduce).
#   * 49 copies of the R+C netlist, one per (input slew, output load) point
#     of the 7 x 7 grid, each with its own supply source, input sources and
#     load capacitor, run the same walk in one transient.  Input edges are
#     linear ramps of slew / 0.6 (0-100 %, so the 20-80 % slew is the index).
#     Each step lasts a fixed time per corner; at its end every output must
#     be at its logic level (within 10 % of VDD of the rail) and settled
#     (moved less than 1 % of VDD over the step's last quarter), else the run
#     fails (a step too short is retried with 1.5 x, then 2.25 x the time).
#   * Per step and copy (.meas): delay 50 % in -> 50 % out, output slew 20-80
#     %, energy drawn from the supply over the step, charge drawn from the
#     switching input's source.
#   * cell_rise / cell_fall / rise_transition / fall_transition of an arc: the
#     worst (largest) over its sensitising conditions at each grid point.
#   * internal_power of an arc (pJ): supply energy of the step less the
#     static (leakage) power of the states before and after the input's 50 %
#     point, less 1/2 C_L VDD^2 on both output edges (the kit's convention:
#     the tool adds 1/2 C V^2 per output transition, so rise + fall + C V^2 is
#     the supply energy of a full output cycle), worst over the conditions.
#     Input pins: the same supply energy of a change that switches no output
#     (mean over the walk's such changes), per slew.
#   * Pin capacitance (rise / fall): charge drawn from the input's source
#     during its ramp / VDD, the largest over every change of that pin edge
#     in the walk and every (slew, load) point of the grid; capacitance = the
#     larger of the two.  A pin that feeds current into the cell while the
#     cell switches shows it here, at the condition where it is worst.
#   * Leakage: per stable (state, inputs) pair a copy walked into the pair and
#     held for 10 us; mean supply current over the last 1 us (see the leakage
#     deck below); when = inputs and outputs.  cell_leakage_power = mean.
#     A rail_equivalent cell simulates one pair per class and each bit's
#     rail difference (char::leak_plan).
#   * Step length: per corner (stepT below), times the cell's step_scale for
#     that corner if its .char declares one (char::options).
#   * Cells without signal pins (tap, fill, decap): area, pg_pins, leakage
#     (DC, only if the netlist has devices).
#   * State-holding cells are written with a statetable (inputs, one internal
#     node I<out> per output) and function "I<out>"; see scripts/char_lib.tcl
#     and reports/vs_kit.md for why.
set here [file dirname [file normalize [info script]]]
source [file join $here char_lib.tcl]

# per corner: step length (s); the walk starts at tStart
set tStart 1e-9
set stepT {tt_025C_1v80 8e-9 ss_100C_1v60 14e-9 ff_n40C_1v95 7e-9}
# transient accuracy: gear, LTE with trtol 1 and reltol 1e-4, time step at
# most tmax.  Checked against a 4 ps maximum step (spmuller__c2_1, tt): every
# table entry within 1.5 % (delay within 1 %).
set tmax 200e-12
set simOpts "method=gear trtol=1 reltol=1e-4"
foreach {k v} {CHAR_TMAX tmax CHAR_OPTS simOpts} {
    if {[info exists env($k)]} { set $v $env($k) }
}

proc usage {} {
    puts stderr "usage: tclsh scripts/char.tcl <cell> <corner> | --merge <corner> \[--out FILE\] | --all \[-j N\] \[--out DIR\] \[corner ...\] \[-- cell ...\]"
    exit 2
}
proc die {msg} { puts stderr "char: $msg"; exit 2 }

# ----------------------------------------------------------- one cell
proc char_cell {cell corner {tscale 1.0}} {
    global stepT tmax tStart simOpts
    set t0 $tStart
    set root $char::root
    set corner [char::cornername $corner]
    set cd [char::corner $corner]
    set vdd [dict get $cd vdd]
    set lef [char::lef_info $cell]
    set tag [expr {[info exists ::env(CHAR_TAG)] ? "_$::env(CHAR_TAG)" : ""}]
    set dir [file join $root build char $corner $cell$tag]
    file delete -force $dir
    char::prepare $dir
    set m [char::explore $cell [file join $dir model]]
    set ind "        "
    set body ""
    set pgs [dict get $lef pg]
    # netlist
    set rc [file join $root build $cell $cell.rc.spice]
    set lvs [file join $root build $cell $cell.lvs.spice]
    set net ""
    if {[file readable $rc]} { set net $rc } elseif {[file readable $lvs]} { set net $lvs }
    if {![dict get $m nologic] && ![file readable $rc]} { error "build/$cell/$cell.rc.spice: missing (build the views first)" }

    if {[dict get $m nologic]} {
        set leak ""
        if {$net ne "" && [regexp -line {^[Xx]} [char::readfile $net]]} {
            set ports [char::subckt_ports $net $cell]
            set d "* leakage $cell $corner\n[char::models $cd]"
            append d ".include [file normalize $net]\n"
            append d "Vl0 vdd 0 $vdd\n"
            append d [char::inst X0 $cell $ports vdd 0 {}]
            append d ".control\nop\nprint i(vl0)\n.endc\n.end\n"
            char::writefile [file join $dir leak.sp] $d
            set v [char::values [char::ngspice $dir leak.sp]]
            set leak [expr {-[dict get $v i(vl0)] * $vdd * 1e9}]
        }
        set t "    cell (\"$cell\") \{\n"
        append t "${ind}area : [dict get $lef area];\n"
        if {$leak ne ""} { append t "${ind}cell_leakage_power : [format %.7f $leak];\n" }
        append t [pg_pins $pgs $ind]
        append t "    \}\n"
        char::writefile [file join $root build char $corner $cell$tag.lib] $t
        return
    }

    set ins [dict get $m ins]; set outs [dict get $m outs]
    set evs [char::events $m]
    set arcs [char::arcs $m $evs]
    # targets: every condition of every arc; groups: a non-switching change
    # of each pin edge (any one)
    set targets {}
    dict for {po sub} $arcs { dict for {ed l} $sub { lappend targets {*}[char::reduce $m $evs $l] } }
    set quiet [dict create]
    set k 0
    foreach e $evs {
        if {![llength [dict get $e outs]]} { dict lappend quiet [list [dict get $e pin] [dict get $e iedge]] $k }
        incr k
    }
    set start [char::start $m]
    set walk [char::walk $m $evs $start $targets [dict values $quiet]]
    set T [expr {[dict get $stepT $corner] * $tscale}]
    if {[info exists ::env(CHAR_T)]} { set T $::env(CHAR_T) }
    set slews $char::slews
    set loads [char::loads $cell]
    set ports [char::subckt_ports $rc $cell]
    foreach p [concat $ins $outs] {
        if {$p ni $ports} { error "$rc: .subckt $cell has no pin $p (from the .v)" }
    }

    # ---- deck: 7 copies (one per load); the 7 slews are run one after the
    # other in one ngspice process (alter of the input PWLs, then tran)
    set d "* characterisation $cell $corner (scripts/char.tcl)\n[char::models $cd]"
    append d ".include [file normalize $rc]\n"
    set st0 [lindex $start 0]; set v0 [lindex $start 1]
    set meas ""
    set saves {}
    set nsteps [llength $walk]
    set tstop [expr {$t0 + $nsteps * $T}]
    # ramps per input pin
    set ramps [dict create]
    set ip 0
    foreach p $ins {
        set l {}
        set s 0
        foreach ei $walk {
            set e [lindex $evs $ei]
            if {[dict get $e ip] == $ip} {
                lappend l [list [expr {$t0 + $s * $T}] [string index [dict get $e v] $ip] [string index [dict get $e v2] $ip]]
            }
            incr s
        }
        dict set ramps $p $l
        incr ip
    }
    set r0 [expr {[lindex $slews 0] * 1e-9 / 0.6}]
    for {set j 0} {$j < 7} {incr j} {
        set map {}
        foreach p [concat $ins $outs] { dict set map $p n${j}_[string tolower $p] }
        append d "Vd$j vd$j 0 $vdd\n"
        lappend saves i(vd$j)
        foreach p [concat $ins $outs] { lappend saves v(n${j}_[string tolower $p]) }
        foreach p $ins { lappend saves i(vi${j}_[string tolower $p]) }
        append d [char::inst X$j $cell $ports vd$j 0 $map]
        foreach p $outs o [split $st0 ""] {
            append d "Cl${j}_[string tolower $p] n${j}_[string tolower $p] 0 [lindex $loads $j]p\n"
            append d ".nodeset v(n${j}_[string tolower $p])=[expr {$o * $vdd}]\n"
        }
        set ip 0
        foreach p $ins {
            append d "Vi${j}_[string tolower $p] n${j}_[string tolower $p] 0 [char::pwl [string index $v0 $ip] [dict get $ramps $p] $r0 $vdd]\n"
            incr ip
        }
        # measurements per step
        set s 0
        foreach ei $walk {
            set e [lindex $evs $ei]
            set ts [format %.9g [expr {$t0 + $s * $T}]]
            set te [format %.9g [expr {$t0 + ($s + 1) * $T}]]
            set pin [string tolower [dict get $e pin]]
            set ie [dict get $e iedge]
            set sw [llength [dict get $e outs]]
            foreach oc [dict get $e outs] {
                lassign $oc o oi oe
                set on n${j}_[string tolower $o]
                set IE [string toupper $ie]; set OE [string toupper $oe]
                append meas ".meas tran d${s}_${oi}_$j TRIG v(n${j}_$pin) VAL=[expr {$vdd/2}] $IE=1 TD=$ts TARG v($on) VAL=[expr {$vdd/2}] $OE=1 TD=$ts\n"
                if {$oe eq "rise"} {
                    append meas ".meas tran s${s}_${oi}_$j TRIG v($on) VAL=[expr {$vdd*$char::lo}] RISE=1 TD=$ts TARG v($on) VAL=[expr {$vdd*$char::hi}] RISE=1 TD=$ts\n"
                } else {
                    append meas ".meas tran s${s}_${oi}_$j TRIG v($on) VAL=[expr {$vdd*$char::hi}] FALL=1 TD=$ts TARG v($on) VAL=[expr {$vdd*$char::lo}] FALL=1 TD=$ts\n"
                }
            }
            if {$sw || $j == 0} {
                append meas ".meas tran e${s}_$j INTEG i(vd$j) FROM=$ts TO=$te\n"
            }
            if {$j == 6 || $sw} {
                set oi 0
                foreach o $outs {
                    append meas ".meas tran f${s}_${oi}_$j FIND v(n${j}_[string tolower $o]) AT=[format %.9g [expr {$t0 + ($s + 1) * $T - 20e-12}]]\n"
                    append meas ".meas tran g${s}_${oi}_$j FIND v(n${j}_[string tolower $o]) AT=[format %.9g [expr {$t0 + ($s + 0.75) * $T}]]\n"
                    incr oi
                }
            }
            incr s
        }
    }
    append d $meas
    append d ".option $simOpts klu\n"
    foreach sv $saves { append d ".save $sv\n" }
    append d ".control\n"
    for {set i 0} {$i < 7} {incr i} {
        set r [expr {[lindex $slews $i] * 1e-9 / 0.6}]
        if {$i > 0} {
            for {set j 0} {$j < 7} {incr j} {
                set ip 0
                foreach p $ins {
                    set w [char::pwl [string index $v0 $ip] [dict get $ramps $p] $r $vdd]
                    regsub {^PWL\((.*)\)$} $w {\1} w
                    append d "alter @vi${j}_[string tolower $p]\[pwl\] = \[ $w \]\n"
                    incr ip
                }
            }
        }
        append d "echo \"@@ GROUP $i\"\n"
        append d "tran 10p [format %.9g $tstop] 0 [format %.9g $tmax]\n"
        # charge drawn from the switching input's source during its ramp,
        # every copy (load) of this group (slew)
        for {set j 0} {$j < 7} {incr j} {
            set s 0
            foreach ei $walk {
                set ts [expr {$t0 + $s * $T}]
                set pin [string tolower [dict get [lindex $evs $ei] pin]]
                append d "meas tran c${s}_$j INTEG i(vi${j}_$pin) FROM=[format %.9g $ts] TO=[format %.9g [expr {$ts + $r}]]\n"
                incr s
            }
        }
    }
    append d "rusage traniter tranpoints trantime\n.endc\n.end\n"
    char::writefile [file join $dir char.sp] $d

    # leakage deck: one copy per stable pair, its inputs walked from the
    # forcing vector into the pair (2 ns steps, 50 ps edges), then held to
    # 10 us (floating nodes relax: 20 us changed the mean by < 2 % on
    # spmuller__c2_1 tt); leakage = mean supply current over the last 1 us, and the outputs must be in the pair's state.  (A DC
    # operating point with .nodeset on the outputs was tried first: for the
    # mutex with both requests high it converged to the metastable point.)
    set stable [dict get $m stable]
    lassign [char::leak_plan $m] lsims lplan
    set dl "* leakage $cell $corner (scripts/char.tcl)\n[char::models $cd]"
    append dl ".include [file normalize $rc]\n"
    set l 0
    set lmeas ""
    set lsave ""
    set lend 10e-6
    foreach sv $lsims {
        lassign $sv st v
        set path [char::path $evs $start $sv]
        set map {}
        set ip 0
        foreach p $ins {
            set ramps {}
            set s 0
            foreach ei $path {
                set e [lindex $evs $ei]
                if {[dict get $e ip] == $ip} { lappend ramps [list [expr {1e-9 + 2e-9 * $s}] [string index [dict get $e v] $ip] [string index [dict get $e v2] $ip]] }
                incr s
            }
            dict set map $p nl${l}_[string tolower $p]
            append dl "Vli${l}_[string tolower $p] nl${l}_[string tolower $p] 0 [char::pwl [string index [lindex $start 1] $ip] $ramps 50e-12 $vdd]\n"
            incr ip
        }
        set oi 0
        foreach p $outs {
            dict set map $p nl${l}_[string tolower $p]
            append dl ".nodeset v(nl${l}_[string tolower $p])=[expr {[string index [lindex $start 0] $oi] * $vdd}]\n"
            append lmeas ".meas tran lv${l}_$oi FIND v(nl${l}_[string tolower $p]) AT=$lend\n"
            append lsave ".save v(nl${l}_[string tolower $p])\n"
            incr oi
        }
        append dl "Vl$l vl$l 0 $vdd\n"
        append dl [char::inst XL$l $cell $ports vl$l 0 $map]
        append lmeas ".meas tran lc$l AVG i(vl$l) FROM=[expr {$lend - 1e-6}] TO=$lend\n"
        append lsave ".save i(vl$l)\n"
        incr l
    }
    # only what is measured is kept (every node of 145 copies was 10 % of
    # the run of spmuller__drcd4_1)
    append dl $lmeas $lsave
    # time step at most 20 ns: during the hold nothing moves, and the default
    # cap (the 1 ns print step) made this deck 3 of the 8 minutes of
    # spmuller__drcd2_1 at tt; with 20 ns the 22 leakage currents of that
    # cell moved by at most 0.15 % (173 s -> 21 s; 100 ns moved them 1.1 %)
    append dl ".option method=gear klu\n.tran 1n $lend 0 20n\n.end\n"
    char::writefile [file join $dir leak.sp] $dl

    set val [char::values [char::ngspice $dir leak.sp]]
    set out [char::ngspice $dir char.sp]
    # results per slew group: key ..._<j> of group i -> ..._<i*7+j>
    set i -1
    foreach line [split $out \n] {
        if {[regexp {^@@ GROUP (\d+)} $line -> i]} continue
        if {$i < 0} continue
        if {[regexp {^\s*([a-z]\d+(?:_\d+)?)_(\d+)\s*=\s*([-+0-9.eE]+)} $line -> n j v]} {
            dict set val ${n}_[expr {$i * 7 + $j}] $v
        }
    }
    # ---- checks: every output at the end of every switching step (and of
    # every step for the largest load) is at its logic level and settled
    set s 0
    foreach ei $walk {
        set e [lindex $evs $ei]
        for {set k 0} {$k < 49} {incr k} {
            set oi 0
            foreach o $outs {
                set key f${s}_${oi}_$k
                if {[dict exists $val $key]} {
                    set want [expr {[string index [dict get $e s2] $oi] * $vdd}]
                    set v1 [dict get $val $key]
                    set v0 [need $val g${s}_${oi}_$k]
                    set what "$cell $corner: step $s ([dict get $e pin] [dict get $e iedge]) copy $k: $o"
                    # logic level: within 10 % of the rail (the sim check's rule)
                    if {abs($v1 - $want) > 0.1 * $vdd} {
                        error "$what at [format %.3f $v1] V at the end of the step, expected [format %.2f $want] V"
                    }
                    # settled: moved less than 1 % of VDD over the last quarter of the step
                    if {abs($v1 - $v0) > 0.01 * $vdd} {
                        return -code error -errorcode {CHAR SHORT} "$what still moving at the end of the step ([format %.3f $v0] -> [format %.3f $v1] V over the last quarter)"
                    }
                }
                incr oi
            }
        }
        incr s
    }
    # ---- leakage (W per stable pair)
    set lcur {}
    set l 0
    foreach sv $lsims {
        lassign $sv st v
        lappend lcur [need $val lc$l]
        set oi 0
        foreach o $outs {
            set want [expr {[string index $st $oi] * $vdd}]
            if {abs([need $val lv${l}_$oi] - $want) > 0.1 * $vdd} {
                error "$cell $corner: leakage state [char::cond [concat $ins $outs] $v$st]: $o at [format %.3f [need $val lv${l}_$oi]] V after 1 ms"
            }
            incr oi
        }
        incr l
    }
    set leaks {}
    set leakW [dict create]
    foreach sv $stable {
        lassign $sv st v
        set cur 0.0
        foreach tm [dict get $lplan $sv] { set cur [expr {$cur + [lindex $tm 0] * [lindex $lcur [lindex $tm 1]]}] }
        lappend leaks [list [char::cond [concat $ins $outs] "$v$st"] [expr {-$cur * $vdd * 1e9}]]
        dict set leakW $sv [expr {-$cur * $vdd}]
    }
    # internal energy of step s at copy k (pJ): supply energy less the static
    # (leakage) power of the old state up to the input's 50 % point and of
    # the new state after it
    proc step_energy {val s k e T vdd leakW r} {
        set E [expr {-[need $val e${s}_$k] * $vdd}]
        set pold [dict get $leakW [list [dict get $e s] [dict get $e v]]]
        set pnew [dict get $leakW [list [dict get $e s2] [dict get $e v2]]]
        set tm [expr {$r / 2.0}]
        return [expr {($E - $pold * $tm - $pnew * ($T - $tm)) * 1e12}]
    }
    # ---- arcs
    set t "    cell (\"$cell\") \{\n"
    append t [char::meta_comment $cell $corner $ind]
    append t "${ind}area : [dict get $lef area];\n"
    set sum 0.0
    foreach lk $leaks { set sum [expr {$sum + [lindex $lk 1]}] }
    append t "${ind}cell_leakage_power : [format %.7f [expr {$sum / [llength $leaks]}]];\n"
    foreach lk $leaks {
        append t "${ind}leakage_power () \{\n${ind}    value : [format %.7f [lindex $lk 1]];\n${ind}    when : \"[lindex $lk 0]\";\n${ind}\}\n"
    }
    append t [pg_pins $pgs $ind]
    if {![dict get $m comb]} { append t [char::statetable $m $ind] }
    # input pins
    set ip 0
    foreach p $ins {
        set cap [dict create rise 0.0 fall 0.0]
        set pw [dict create]
        set s 0
        foreach ei $walk {
            set e [lindex $evs $ei]
            if {[dict get $e ip] == $ip} {
                set ie [dict get $e iedge]
                for {set k 0} {$k < 49} {incr k} {
                    set q [expr {abs([need $val c${s}_$k]) / $vdd * 1e12}]
                    if {$q > [dict get $cap $ie]} { dict set cap $ie $q }
                }
                if {![llength [dict get $e outs]]} {
                    for {set i 0} {$i < 7} {incr i} {
                        set k [expr {$i * 7}]
                        dict lappend pw $ie,$i [step_energy $val $s $k $e $T $vdd $leakW [expr {[lindex $slews $i] * 1e-9 / 0.6}]]
                    }
                }
            }
            incr s
        }
        append t "${ind}pin (\"$p\") \{\n"
        append t "${ind}    direction : \"input\";\n"
        append t "${ind}    capacitance : [format %.6f [expr {max([dict get $cap rise], [dict get $cap fall])}]];\n"
        append t "${ind}    rise_capacitance : [format %.6f [dict get $cap rise]];\n"
        append t "${ind}    fall_capacitance : [format %.6f [dict get $cap fall]];\n"
        append t "${ind}    max_transition : 1.5;\n"
        if {[dict size $pw]} {
            append t "${ind}    internal_power () \{\n"
            foreach ie {fall rise} {
                if {![dict exists $pw $ie,0]} continue
                set row {}
                for {set i 0} {$i < 7} {incr i} {
                    set l [dict get $pw $ie,$i]
                    lappend row [expr {[tcl::mathop::+ {*}$l] / [llength $l]}]
                }
                append t [char::table "${ind}        " ${ie}_power power_inputs_1 $slews "" $row]
            }
            append t "${ind}    \}\n"
        }
        append t "${ind}    related_ground_pin : \"VGND\";\n${ind}    related_power_pin : \"VPWR\";\n"
        append t "${ind}\}\n"
        incr ip
    }
    # output pins
    set oi 0
    foreach o $outs {
        append t "${ind}pin (\"$o\") \{\n"
        append t "${ind}    direction : \"output\";\n"
        if {[dict get $m comb]} {
            set ones {}
            foreach v [char::vectors [llength $ins]] {
                if {[string index [char::settle $m [lindex [dict get $m states] 0] $v] $oi]} { lappend ones $v }
            }
            append t "${ind}    function : \"[char::sop $ins $ones]\";\n"
        } else {
            append t "${ind}    function : \"I$o\";\n"
        }
        append t "${ind}    max_capacitance : [format %.6f [lindex $loads end]];\n"
        append t "${ind}    max_transition : 1.5;\n"
        set tims ""; set pows ""
        foreach p $ins {
            if {![dict exists $arcs [list $p $o]]} continue
            set sub [dict get $arcs [list $p $o]]
            set sense [char::sense $sub]
            # tables per output edge: worst over input edges and conditions
            set tab [dict create]
            foreach oe {rise fall} {
                set steps {}
                dict for {ed l} $sub {
                    if {[lindex $ed 1] ne $oe} continue
                    set s 0
                    foreach ei $walk { if {$ei in $l} { lappend steps $s }; incr s }
                }
                if {![llength $steps]} continue
                foreach q {d s e} { dict set tab $oe,$q {} }
                for {set i 0} {$i < 7} {incr i} {
                    set rd {}; set rs {}; set re {}
                    for {set j 0} {$j < 7} {incr j} {
                        set k [expr {$i * 7 + $j}]
                        set bd -1e9; set bs -1e9; set be -1e9
                        foreach s $steps {
                            set dv [expr {[need $val d${s}_${oi}_$k] * 1e9}]
                            set sv [expr {[need $val s${s}_${oi}_$k] * 1e9}]
                            set ev [step_energy $val $s $k [lindex $evs [lindex $walk $s]] $T $vdd $leakW [expr {[lindex $slews $i] * 1e-9 / 0.6}]]
                            set ev [expr {$ev - 0.5 * [lindex $loads $j] * $vdd * $vdd}]
                            set bd [expr {max($bd, $dv)}]; set bs [expr {max($bs, $sv)}]; set be [expr {max($be, $ev)}]
                        }
                        lappend rd $bd; lappend rs $bs; lappend re $be
                    }
                    dict lappend tab $oe,d $rd; dict lappend tab $oe,s $rs; dict lappend tab $oe,e $re
                }
            }
            append tims "${ind}    timing () \{\n"
            append tims "${ind}        related_pin : \"$p\";\n"
            append tims "${ind}        timing_sense : \"$sense\";\n"
            append tims "${ind}        timing_type : \"combinational\";\n"
            foreach {oe dn sn} {fall cell_fall fall_transition rise cell_rise rise_transition} {
                if {![dict exists $tab $oe,d]} continue
                append tims [char::table "${ind}        " $dn del_1_7_7 $slews $loads [dict get $tab $oe,d]]
                append tims [char::table "${ind}        " $sn del_1_7_7 $slews $loads [dict get $tab $oe,s]]
            }
            append tims "${ind}    \}\n"
            append pows "${ind}    internal_power () \{\n"
            append pows "${ind}        related_pin : \"$p\";\n"
            foreach oe {fall rise} {
                if {![dict exists $tab $oe,e]} continue
                append pows [char::table "${ind}        " ${oe}_power power_outputs_1 $slews $loads [dict get $tab $oe,e]]
            }
            append pows "${ind}    \}\n"
        }
        append t $pows $tims
        append t "${ind}    related_ground_pin : \"VGND\";\n${ind}    related_power_pin : \"VPWR\";\n"
        append t "${ind}\}\n"
        incr oi
    }
    append t "    \}\n"
    char::writefile [file join $root build char $corner $cell$tag.lib] $t
}

proc need {val key} {
    if {![dict exists $val $key]} { error "measurement $key missing (see the ngspice log)" }
    return [dict get $val $key]
}

proc pg_pins {pgs ind} {
    set t ""
    foreach {name use} [lsort -stride 2 -index 0 $pgs] {
        set ty [char::pgtype $name $use]
        append t "${ind}pg_pin (\"$name\") \{\n${ind}    pg_type : \"$ty\";\n"
        if {$ty in {nwell pwell}} { append t "${ind}    physical_connection : \"device_layer\";\n" }
        append t "${ind}    voltage_name : \"$name\";\n${ind}\}\n"
    }
    return $t
}

# ----------------------------------------------------------- merge
proc merge {corner out {cells ""}} {
    set root $char::root
    set corner [char::cornername $corner]
    set t [char::lib_header $corner]
    if {![llength $cells]} { set cells [char::cells] }
    foreach c $cells {
        set f [file join $root build char $corner $c.lib]
        if {![file readable $f]} { error "$f: missing (run: tclsh scripts/char.tcl $c $corner)" }
        append t "\n" [char::readfile $f]
    }
    append t "\}\n"
    char::writefile $out $t
}

# ----------------------------------------------------------- all
proc run_all {jobs corners cells outdir} {
    set root $char::root
    # longest jobs first: cells by the size of their R+C netlist
    set sized {}
    foreach c $cells {
        set f [file join $root build $c $c.rc.spice]
        lappend sized [list $c [expr {[file exists $f] ? [file size $f] : 0}]]
    }
    set queue {}
    foreach cs [lsort -integer -decreasing -index 1 $sized] {
        foreach co $corners { lappend queue [list [lindex $cs 0] $co] }
    }
    set ::running 0; set ::failed 0
    set t0 [clock milliseconds]
    proc done {fh what} {
        if {[gets $fh line] >= 0} { puts $line; return }
        if {[eof $fh]} {
            fconfigure $fh -blocking 1
            if {[catch {close $fh} err]} { puts stderr "char: $what: $err"; incr ::failed }
            incr ::running -1
            set ::tick 1
        }
    }
    while {[llength $queue] || $::running} {
        while {$::running < $jobs && [llength $queue]} {
            lassign [lindex $queue 0] c co
            set queue [lrange $queue 1 end]
            set fh [open |[list [info nameofexecutable] [info script] $c $co 2>@1] r]
            fconfigure $fh -blocking 0
            fileevent $fh readable [list done $fh "$c $co"]
            incr ::running
        }
        vwait ::tick
    }
    if {$::failed} { puts stderr "char: $::failed job(s) failed"; exit 1 }
    foreach co $corners {
        set co [char::cornername $co]
        merge $co [file join $outdir spmuller__$co.lib] $cells
        puts "char: wrote [file join $outdir spmuller__$co.lib]"
    }
    puts "char: [llength $cells] cells x [llength $corners] corners, $jobs jobs: [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
}

# ----------------------------------------------------------- main
if {[info exists ::char_no_main]} return
if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT not set" }
if {![llength $argv]} usage
set a0 [lindex $argv 0]
if {$a0 eq "--merge"} {
    set corner [lindex $argv 1]
    if {$corner eq ""} usage
    if {[catch {char::cornername $corner} cn]} { die $cn }
    set out [file join $char::root build lib spmuller__$cn.lib]
    if {[lindex $argv 2] eq "--out"} { set out [lindex $argv 3] }
    if {[catch {merge $corner $out} err]} { die $err }
    puts "char: wrote $out"
} elseif {$a0 eq "--all"} {
    set jobs 2; set corners {}; set cells {}; set outdir [file join $char::root build lib]
    set rest [lrange $argv 1 end]
    while {[llength $rest]} {
        set a [lindex $rest 0]; set rest [lrange $rest 1 end]
        switch -- $a {
            -j { set jobs [lindex $rest 0]; set rest [lrange $rest 1 end] }
            --out { set outdir [lindex $rest 0]; set rest [lrange $rest 1 end] }
            -- { set cells $rest; set rest {} }
            default { lappend corners $a }
        }
    }
    if {![llength $corners]} { set corners [dict keys $char::corners] }
    if {![llength $cells]} { set cells [char::cells] }
    run_all $jobs $corners $cells $outdir
} else {
    if {[llength $argv] != 2} usage
    lassign $argv cell corner
    if {![file isdirectory [file join $char::root cells $cell]]} { die "cells/$cell: unknown cell" }
    if {[catch {char::cornername $corner} cn]} { die $cn }
    set t0 [clock milliseconds]
    # the cell's declared step scale at this corner (cells/<cell>/<cell>.char);
    # a step still too short for an output to settle: retry with 1.5 x, twice
    if {[catch {char::options $cell} opt]} { die $opt }
    set tscale 1.0
    if {[dict exists $opt step_scale $cn]} { set tscale [dict get $opt step_scale $cn] }
    set tmaxscale [expr {$tscale * 2.0}]
    while {[catch {char_cell $cell $cn $tscale} err opts]} {
        if {[lrange [dict get $opts -errorcode] 0 1] eq {CHAR SHORT} && $tscale < $tmaxscale} {
            set tscale [expr {$tscale * 1.5}]
            puts "char: $cell $cn: $err: retrying with steps x $tscale"
            continue
        }
        puts stderr "char: $cell $cn: $err"
        exit 1
    }
    puts "char: $cell $cn [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
}
